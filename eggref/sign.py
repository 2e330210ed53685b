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
AMP_CELL = "eggref_amp"
MIRROR_GATE_NET = "D1"
MIRROR_DRAIN_NET = "MIRROR_1"
MIRROR_SHIFTED_NET = "SIGN_MIRROR_1"
MIRROR_SHIFT_SOURCE = "VSIGNMIRROR"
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
xamp TAIL D1 D2 VREF VREF PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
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
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
* closed-loop reads printed to twelve digits, since echo keeps only six
set numdgt=12
save v(VREF) v(X) v(Y) v(X_DRIVE) v(Y_LINK) v(VDD) v(D1) v(xpair.<shifted>) v(xpair.<gate>) v(xamp.<mirror_shifted>) i(vbias)
* supply level for TM high
op
set vdd_level = "$&v(VDD)"

* step 1 shifts pair A's gates or mirror device 1's
foreach step 0 1
  let pair_shift = <pair_shift> * $step
  let mirror_shift = <mirror_shift> * $step
  alter @v.xpair.<source>[dc] = $&pair_shift
  alter @v.xamp.<mirror_source>[dc] = $&mirror_shift

  * closed loop, TM low
  alter vtm dc = 0
  op
  let vref_tm0 = v(VREF)
  let x_tm0 = v(X)
  let y_tm0 = v(Y)
  let bias_tm0 = i(vbias)
  let applied = v(xpair.<shifted>) - v(xpair.<gate>)
  let applied_mirror = v(xamp.<mirror_shifted>) - v(D1)
  print vref_tm0 x_tm0 y_tm0 bias_tm0 applied applied_mirror > sign_closed$step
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
  dc vdrivex $&low $&high 20u
  wrdata sign_open_tm0_$step v(VREF) v(X_DRIVE) v(Y_LINK) i(vbias)
  alter vtm dc = $vdd_level
  alter vdrivey dc = $y_center_tm1
  let low = $x_center_tm1 - 0.2m
  let high = $x_center_tm1 + 0.2m
  dc vdrivex $&low $&high 20u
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


def _cell_span(lines, cell):
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE)]
    if not ends:
        raise measure.MeasureError(f"{cell} has no .ends")
    return start, ends[0]


def shift_gates(netlist, cell, gate_net, shifted_net, source, channel_net=None):
    """Copy of netlist with a source in series with the gates of cell's MOS devices on gate_net.

    Where channel_net is given, only devices with a drain or source on it are moved. Returns the new
    text and the number of devices moved. Only net labels are relied on, because an extracted cell
    has renumbered devices, may split fingers and lists drain and source in either order. The
    source's positive node is the devices' side, so their gates sit at gate_net plus its value.
    """
    lines = logical_lines(netlist.splitlines())
    start, end = _cell_span(lines, cell)

    # refuse names the cell already uses
    body = " ".join(lines[start:end]).upper()
    for name in (shifted_net, source):
        if re.search(rf"(?<![\w.]){name}(?![\w.])", body):
            raise measure.MeasureError(f"{cell} already uses the name {name}")

    # move the gates of the chosen MOS calls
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
            raise measure.MeasureError(f"{cell}: cannot read the MOS call {lines[k].strip()!r}")
        gate = nodes[1].upper()
        channel = {nodes[0].upper(), nodes[2].upper()}
        if channel_net is not None and any(node.startswith(channel_net + "__") for node in channel):
            raise measure.MeasureError(f"{cell}: {words[0]} has its channel on a piece of {channel_net}, which the selection cannot read")
        if channel_net is not None and channel_net not in channel:
            continue
        if gate.startswith(gate_net + "__"):
            raise measure.MeasureError(f"{cell}: {words[0]} has its gate on a piece of {gate_net} ({nodes[1]}), which needs a source a piece")
        if gate == gate_net:
            words[2] = shifted_net
            lines[k] = " ".join(words)
            moved += 1
    if moved == 0:
        where = f" and its channel on {channel_net}" if channel_net else ""
        raise measure.MeasureError(f"{cell} has no MOS device with its gate on {gate_net}{where}")
    lines.insert(end, f"{source} {shifted_net} {gate_net} dc 0")
    return "\n".join(lines) + "\n", moved


def shift_pair_gates(netlist):
    """Copy of netlist with a source in series with the gates of the pair devices on GATE_A.

    With TM low GATE_A carries Y and GATE_B carries X, and the pair balances where its device gates
    are equal. The source lifts pair A's gates 1 mV above GATE_A, so balance needs X = Y + 1 mV and
    VOS = V(X) - V(Y) moves by +1 mV. With TM high the same devices sit on X, VOS moves by -1 mV, and
    the estimate (VREF(TM=1) - VREF(TM=0)) / (2 G) moves by +1 mV.
    """
    return shift_gates(netlist, PAIR_CELL, GATE_NET, SHIFTED_NET, SHIFT_SOURCE)


def shift_mirror_gates(netlist):
    """Copy of netlist with a source in series with the gates of mirror device 1, the devices on MIRROR_1.

    The shift moves the open-loop offset by the mirror's gain over the pair's. Where the mirror's
    drains swap with TM, the estimate moves by the same amount; where they do not, it stays put.
    """
    return shift_gates(netlist, AMP_CELL, MIRROR_GATE_NET, MIRROR_SHIFTED_NET, MIRROR_SHIFT_SOURCE, MIRROR_DRAIN_NET)


def deck(header, device):
    """The sign deck, whose step 1 shifts pair A's gates (device "pair") or mirror device 1's ("mirror")."""
    shifts = {"pair": (post.SIGN_SHIFT, 0.0), "mirror": (0.0, post.SIGN_SHIFT)}[device]
    names = {"<header>": str(header), "<pair_shift>": f"{shifts[0]:g}", "<mirror_shift>": f"{shifts[1]:g}", "<shifted>": SHIFTED_NET, "<gate>": GATE_NET,
             "<source>": SHIFT_SOURCE.lower(), "<mirror_shifted>": MIRROR_SHIFTED_NET, "<mirror_source>": MIRROR_SHIFT_SOURCE.lower()}
    text = DECK
    for placeholder, value in names.items():
        text = text.replace(placeholder, value)
    return text


DEVICES = ("pair", "mirror")


def main(argv):
    device = argv[1] if len(argv) > 1 else "pair"
    if len(argv) > 2 or device not in DEVICES:
        print(f"usage: python3 -m eggref.sign [{'|'.join(DEVICES)}]", file=sys.stderr)
        return 2
    try:
        where = post.folder()
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            text = netlist.read_text()
        except KeyError as error:
            raise measure.MeasureError(f"{error.args[0]} is not set") from None
        except OSError as error:
            raise measure.MeasureError(str(error)) from None

        # put both sources in a copy, so that one deck serves either shift
        shifted, moved = shift_pair_gates(text)
        print(f"sign: {moved} devices of {PAIR_CELL} have their gates on {GATE_NET}", file=sys.stderr)
        shifted, moved_mirror = shift_mirror_gates(shifted)
        print(f"sign: {moved_mirror} devices of {AMP_CELL} have their gates on {MIRROR_GATE_NET} and a drain on {MIRROR_DRAIN_NET}", file=sys.stderr)
        (where / "sign_cells.spice").write_text(shifted)
        (where / "sign.sp").write_text(deck(header, device))

        # simulate and read the figures
        print(f"sign: running ngspice in {where} with {device} shifted", file=sys.stderr)
        measure.run_ngspice(where, "sign.sp")
        if device == "pair":
            post.sign(where)
            post.emit("shifted_devices", moved)
        else:
            post.mirror_sign(where)
            post.emit("shifted_devices", moved_mirror)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
