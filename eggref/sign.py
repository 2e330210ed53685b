"""Eggref test-mode sign check."""

import os
import re
import sys
from pathlib import Path

from eggref import measure, post

PAIR_CELL = "eggref_pair"
GATE_NET = "GATE_A"
SHIFTED_NET = "SIGN_GATE_A"
SHIFT_SOURCE = "VSIGN"
MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)

DECK = """* Eggref test-mode sign check
.include <header>
.include sign_cells.spice
* KLU, because the default solver fell back to gmin stepping at every sweep point and
* once settled on a false point
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu itl1=500 itl2=500

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, each amplifier input behind bench links
xcore VREF X Y 0 eggref_core
xpair X_LINK Y_LINK TAIL D1 D2 TM VDD 0 eggref_pair
* The late units are tied to VREF as the start-up's soft switch leaves them once started, because
* an open-loop sweep drives VREF far enough from its target to turn them off and back on.
xamp TAIL D1 D2 VREF VREF PTAIL PBIAS NBIAS EN VDD 0 eggref_amp
xbias PBIAS NBIAS EN BIAS_VDD 0 eggref_bias
vbias VDD BIAS_VDD 0
xstartup PBIAS NBIAS PTAIL D2 VREF VREF X EN VDD 0 eggref_startup
cload VREF 0 10p

* input links: closed through 1 ohm, opened to the bench drivers by alter
rlinkx X X_LINK 1
rlinky Y Y_LINK 1
vdrivex X_DRIVE 0 dc 0.72
vdrivey Y_DRIVE 0 dc 0.72
rdrivex X_DRIVE X_LINK 1e12
rdrivey Y_DRIVE Y_LINK 1e12
.nodeset v(VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
set num_threads=1
* closed-loop reads printed to twelve digits, since echo keeps only six
set numdgt=12
save v(VREF) v(X) v(Y) v(X_DRIVE) v(Y_LINK) v(VDD) v(xpair.<shifted>) v(xpair.<gate>) i(vbias)
* supply level for TM high
op
set vdd_level = "$&v(VDD)"

foreach step 0 1
  let shift = <shift> * $step
  alter @v.xpair.<source>[dc] = $&shift

  * closed loop, TM low
  alter vtm dc = 0
  op
  let vref_tm0 = v(VREF)
  let x_tm0 = v(X)
  let y_tm0 = v(Y)
  let bias_tm0 = i(vbias)
  let applied = v(xpair.<shifted>) - v(xpair.<gate>)
  print vref_tm0 x_tm0 y_tm0 bias_tm0 applied > sign_closed$step
  set x_center_tm0 = "$&v(X)"
  set y_center_tm0 = "$&v(Y)"

  * closed loop, TM high
  alter vtm dc = $vdd_level
  op
  let vref_tm1 = v(VREF)
  let bias_tm1 = i(vbias)
  print vref_tm1 bias_tm1 >> sign_closed$step
  set x_center_tm1 = "$&v(X)"
  set y_center_tm1 = "$&v(Y)"

  * open loop at each TM level, inputs driven about its closed-loop point
  alter rlinkx = 1e12
  alter rlinky = 1e12
  alter rdrivex = 1
  alter rdrivey = 1
  alter vtm dc = 0
  alter vdrivey dc = $y_center_tm0
  * Keep the window within 0.2 mV, so that VREF stays above 1 V: near 0.8 V the start-up
  * comparator trips and the DC solution can jump to its other state.
  let low = $x_center_tm0 - 0.2m
  let high = $x_center_tm0 + 0.2m
  dc vdrivex $&low $&high 5u
  wrdata sign_open_tm0_$step v(VREF) v(X_DRIVE) v(Y_LINK) i(vbias)
  alter vtm dc = $vdd_level
  alter vdrivey dc = $y_center_tm1
  let low = $x_center_tm1 - 0.2m
  let high = $x_center_tm1 + 0.2m
  dc vdrivex $&low $&high 5u
  wrdata sign_open_tm1_$step v(VREF) v(X_DRIVE) v(Y_LINK) i(vbias)

  * close the loop again for the next step
  alter rlinkx = 1
  alter rlinky = 1
  alter rdrivex = 1e12
  alter rdrivey = 1e12
end
.endc
"""


def logical_lines(lines):
    """Join SPICE continuation lines, each into the line that it continues."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def shift_pair_gates(netlist):
    """Copy of netlist with a source in series with the gates of the pair devices on GATE_A.

    Returns the new text and the number of devices moved. A device is moved where it is a MOS
    subcircuit call whose second node is GATE_A. Only the net's label is relied on, because an
    extracted pair has renumbered devices and may split fingers.
    """
    lines = logical_lines(netlist.splitlines())
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{PAIR_CELL}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist defines {PAIR_CELL} {len(starts)} times, not once")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE)]
    if not ends:
        raise measure.MeasureError(f"{PAIR_CELL} has no .ends")
    end = ends[0]

    # refuse names the cell already uses
    body = " ".join(lines[start:end]).upper()
    for name in (SHIFTED_NET, SHIFT_SOURCE):
        if re.search(rf"(?<![\w.]){name}(?![\w.])", body):
            raise measure.MeasureError(f"{PAIR_CELL} already uses the name {name}")

    # move the gates of MOS calls on GATE_A
    moved = 0
    for k in range(start + 1, end):
        words = re.split(r"\s\$", lines[k], maxsplit=1)[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = next((n for n, word in enumerate(words) if "=" in word), len(words))
        model = words[parameters - 1] if parameters >= 2 else ""
        nodes = words[1:parameters - 1]
        if not MOS_MODEL.search(model):
            continue
        if len(nodes) != 4:
            raise measure.MeasureError(f"{PAIR_CELL}: cannot read the MOS call {lines[k].strip()!r}")
        gate = nodes[1].upper()
        if gate.startswith(GATE_NET + "__"):
            raise measure.MeasureError(f"{PAIR_CELL}: {words[0]} has its gate on a piece of {GATE_NET} ({nodes[1]}), which needs a source a piece")
        if gate == GATE_NET:
            words[2] = SHIFTED_NET
            lines[k] = " ".join(words)
            moved += 1
    if moved == 0:
        raise measure.MeasureError(f"{PAIR_CELL} has no MOS device with its gate on {GATE_NET}")

    # With TM low GATE_A carries Y and GATE_B carries X, and the pair balances where its device gates
    # are equal. The source lifts pair A's gates 1 mV above GATE_A, so balance needs X = Y + 1 mV and
    # VOS = V(X) - V(Y) moves by +1 mV. With TM high the same devices sit on X, VOS moves by -1 mV, and
    # the estimate (VREF(TM=1) - VREF(TM=0)) / (2 G) moves by +1 mV.
    lines.insert(end, f"{SHIFT_SOURCE} {SHIFTED_NET} {GATE_NET} dc 0")
    return "\n".join(lines) + "\n", moved


def deck(header):
    names = {"<header>": str(header), "<shift>": f"{post.SIGN_SHIFT:g}", "<shifted>": SHIFTED_NET, "<gate>": GATE_NET,
             "<source>": SHIFT_SOURCE.lower()}
    text = DECK
    for placeholder, value in names.items():
        text = text.replace(placeholder, value)
    return text


def main():
    try:
        where = post.folder()
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            text = netlist.read_text()
        except KeyError as error:
            raise measure.MeasureError(f"{error.args[0]} is not set") from None
        except OSError as error:
            raise measure.MeasureError(str(error)) from None

        # shift pair A's gates in a copy
        shifted, moved = shift_pair_gates(text)
        print(f"sign: {moved} devices of {PAIR_CELL} have their gates on {GATE_NET}", file=sys.stderr)
        (where / "sign_cells.spice").write_text(shifted)
        (where / "sign.sp").write_text(deck(header))

        # simulate and read the figures
        print(f"sign: running ngspice in {where}", file=sys.stderr)
        measure.run_ngspice(where, "sign.sp")
        post.sign(where)
        post.emit("shifted_devices", moved)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
