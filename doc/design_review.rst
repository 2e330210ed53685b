Design review
=============

The plan was reviewed before design work began, and DR-1 to DR-8 were found by working it by hand. The first cut was then run at the two crossings that its three corners left out (fs_hot and sf_cold, now corners of their own) and at both supply ends, which found DR-9 to DR-18, and the plan for the five corners and the drawn cells was read once more, which found DR-19 to DR-22. The finished design was then read as netlists, layout pictures and sign-off waveforms (R-1 to R-4), and the plan beyond the specification by a review that ran short trials on the extracted core and pair (P-1 to P-7, of which P-2, P-3 and P-6 bear on the start-up and the drawn macro). The drawn macro was then read and run beyond its benches (supply dips, the extracted amplifier in the offset bench, a 1 pF load), which found R-5 to R-11, and the plan for the amplifier that followed by a review with trials of its own (P-8 to P-12). R-9, R-10 and P-12 bear on the trim's macro and are not in this table yet. Each finding is covered by a row of ``signoff/eggref.toml`` or by a recorded run, named in the last column. Rows marked *own* are the project's, beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 8 8 32 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The first estimate, (VREF(TM=0) - VREF(TM=1))/(2G), returns -VOS. A sample with VOS = +0.8 mV then misses by 1.6 mV, and most of 30 samples fail the 0.5 mV limit.
     - VOS is defined as V(X) - V(Y) at balance and read as (VREF(TM=1) - VREF(TM=0))/(2G). G is a single constant of the measurement code (7.75, from the offset bench at tt).
     - Row ``tm_estimate``. Own rows ``offset_sign_estimate`` and ``offset_sign_open_loop``: a +1 mV shift that follows one pair device moves both reads by +1 mV.
   * - DR-2
     - high
     - With 5 uA beyond the core in the second stage, and with the mirror doublet left out, the phase margin falls to about 48 degrees at tt and 41 at ff_hot.
     - The second stage runs 12 uA beyond the core, the Miller capacitor has a nulling resistor, and the loop is measured by double injection with every pole included.
     - Row ``phase_margin`` at every corner. The loop bench prints crossover, DC loop gain, the dominant pole, the single second pole that stands for the rest, the excess lag at crossover and the pole at Y. It also prints the mirror pole, read where the phase at D1 against the input difference reaches -45 degrees, with its doublet zero at twice that frequency, and the output pole as the single pole left for the excess lag at crossover once the doublet and the Y pole are taken out (the nulling zero's lead stays in it). At tt the mirror pole is at 1.26 MHz and the output pole at 657 kHz, against a crossover at 196 kHz (``make corners``, loop bench at tt, core and pair extracted).
   * - DR-3
     - high
     - With the pair's well at its tail, the pair has no drain-source voltage left at ff_hot, where X falls to 0.55 V. At ss_cold the top of the pair had 0.13 V with the small pnp unit.
     - Large pnp units, the pair's well at VDD, a mirror with low VGS at ff_hot, current units with W/L = 4 for a low VDSAT, and both margins printed.
     - Own rows ``headroom_top`` and ``headroom_bottom`` on the top bench at every corner.
   * - DR-4
     - medium
     - The W0p68L0p68 pnp unit runs near its knee with 219 ohm of emitter resistance, so delta VBE is 90 mV instead of 82 mV and VREF passes 1.27 V.
     - pnp_05v5_W3p40L3p40 units (delta VBE 83.3 mV at 5 uA, 27 C). R2/R3 became 55/9 = 6.11 for zero slope near 40 C.
     - Rows ``vref``, ``vref_typ`` and ``tc`` at every corner. The model bench's block run of the extracted core reads delta VBE at the branch current, 83.35 mV at 27 C at tt (``make model``, ``runs/model.md``).
   * - DR-5
     - medium
     - The 6.4 mV sigma budget left out the BF and mirror terms and used G = 7. Recomputed near 6.7 mV, a 30-sample sigma fails the 7 mV limit in a third of designs.
     - Budget a true sigma of 5.5 mV, with large pnp units and 600 um2 pair devices.
     - Row ``sigma`` (30 samples) and the stretch row ``sigma_stretch``. The model's mismatch terms put most of the sigma in the pair's offset through G, so the pair later grew to 1187 um2 a side (``runs/sigma-stretch.md``), for 3.81 mV over 200 samples (``runs/mc.md``) and a predicted 3.52 mV (``runs/model.md``).
   * - DR-6
     - medium
     - The mirror's offset, referred to the input, does not reverse with TM. At 200 um2 and 0.25 V overdrive it reaches about 0.41 mV over 30 samples, and a smaller mirror fails.
     - The mirror is 800 um2 a side, and the output driver is sized so that D2 equals D1, for a systematic offset under 0.03 mV at tt.
     - Row ``tm_estimate``. The offset bench prints ``mirror_share_mv``, the part of the offset that does not reverse.
   * - DR-7
     - medium
     - The core loads VREF with about 50 kohm, so the loop gain at 1 kHz is near 40 dB and the 50 dB PSRR rested on open-loop supply rejection that was never budgeted.
     - PSRR is budgeted as loop gain plus open-loop attenuation, and the output source uses L = 4 units for output resistance.
     - Row ``psrr`` at every corner. The psrr bench prints ``loop_gain_db`` and ``open_loop_attenuation_db``.
   * - DR-8
     - medium
     - At zero current X = Y = VREF, so the amplifier's offset decides whether the loop leaves zero. A start-up that lets go on the VREF level can leave it at zero or at a false point.
     - The start-up compares X with a Q1 unit biased at 1 uA, so it lets go on core current, and its push is off once started.
     - Own rows ``startup_cases``, ``startup_cases_started_low``, ``startup_cases_started_high``, ``startup_current_left`` and ``startup_samples``. The hold bench releases the loop from the zero-current state (rows ``startup_hold`` and ``startup_hold_started_low``), and the planted fault ``push_gate_on_vdd`` must fail it.
   * - R2-1
     - medium
     - A settling error taken against the run's own final value reads 0% on a reference that never started, in the start-up cases and over the mismatch samples.
     - A final VREF outside 1.1 to 1.3 V counts as 100% error in ``start_error_pct`` and ``worst_settle_error_pct``, and the final VREF of every case and sample is held to that window.
     - Own rows ``startup_window``, ``startup_hold``, ``startup_samples``, ``startup_cases``, their window rows and ``mismatch_started``. The run in ``runs/review-startup-window.md`` shows a dead reference reading 2.6e-6 % against its own final value and 100% by the new rule. The planted faults ``kick_gate_grounded`` and ``push_gate_on_vdd`` leave the reference dead and must fail ``startup_window`` and ``startup_hold``.
   * - DR-9
     - high
     - The bias kick never released at ss_cold and 1.9 V. Its pull-up carried about as much as the single sense unit, so the kick kept pulling PBIAS down and PSRR at 1 kHz fell to 43.5 dB.
     - The pull-up is five W=1 L=10 PMOS in series and the sense is four NBIAS units, about six times the pull-up's 0.50 uA at ss_cold and 1.9 V (schematic, top bench). The top bench prints the kick's gate voltage and drain current once started.
     - Row ``psrr`` at 1.7 and 1.9 V at every corner. Own row ``kick_released`` (kick current at most 10 nA) at 1.7 and 1.9 V at every corner.
   * - DR-10
     - high
     - At fs_hot the LVT pair's threshold is lowest, so TAIL sat at 0.83 V against a mirror diode near 0.65 V. The pair's drains had 0.044 V beyond 4 kT/q, and PSRR fell to 37.0 dB at 1.7 V.
     - The mirror is an nfet_01v8 at W/L = 6 (W=72 L=12), for a lower VGS at the same area. An LVT mirror was tried and rejected (DR-19).
     - Own row ``headroom_bottom`` at five corners. Rows ``psrr``, ``tc`` and ``tm_estimate`` at fs_hot.
   * - DR-11
     - medium
     - At sf_cold the pair's threshold is highest and TAIL sat at 1.54 V at VDD = 1.7 V, so the top margin read 0.081 V.
     - The tail's VDSAT is lowered with its own diode (DR-20).
     - Own row ``headroom_top`` at five corners.
   * - DR-12
     - medium
     - The second stage's driver (W=36 L=4) matched D2 to D1 only at tt. At ff_hot they differed by 11 mV and the offset that does not reverse was +0.149 mV.
     - The driver is four copies of a mirror device (W=72 L=12) carrying the 12 uA beyond the core at the mirror's current density, so D2 follows D1 over process and temperature.
     - Row ``tm_estimate`` on 30 samples at five corners. The offset bench prints ``mirror_share_mv``, the part that does not reverse.
   * - DR-13
     - medium
     - The sign rows could not fail on a swap that does not happen, because the bench put its +1 mV in the X line at TM low and in the Y line at TM high.
     - The command bench ``sign`` inserts a +1 mV source at the gates of every device on GATE_A in a copy of the netlist, so only the transmission gates can move it to the other input. With TM low GATE_A carries Y, so the shift moves VOS = V(X) - V(Y) by +1 mV.
     - Own rows ``offset_sign_estimate`` and ``offset_sign_open_loop`` at every corner, ``offset_sign_samples`` over 30 samples at tt, and ``sign_loop_tm_high``, the TM-high loop's sign. The planted fault ``gate_swap_removed`` turns that loop positive and must fail ``sign_loop_tm_high`` (it reads -1 at every corner).
   * - DR-14
     - medium
     - The loop figures accepted positive feedback. With the drains unswapped and TM high, the loop bench reported a phase margin of 256 degrees. The loop ran at TM low only.
     - The crossover measurement fails where the return ratio at the lowest frequency is not negative feedback, and the loop bench runs at TM high too.
     - Rows ``phase_margin`` and own ``phase_margin_tm_high``, with own rows ``loop_started`` and ``loop_started_tm_high`` holding the operating point of each to the started window. Unit tests ``test_crossover_rejects_positive_feedback`` and ``test_loop_positive_feedback_at_tm_high_fails``.
   * - DR-15
     - medium
     - ``headroom_bottom`` read D1 and D2, not the pair's drains. The drain-swap gates dropped up to 25 mV at fs_hot, so the figure overstated the margin.
     - The margin is read at DRAIN_A and DRAIN_B. The NMOS half of each drain-swap gate is W=8, and the top bench prints the drop as ``drain_swap_drop_mv``.
     - Own row ``headroom_bottom``.
   * - DR-16
     - low
     - The start-up's current left into X was read from the push switch's channel alone, not from the whole cell.
     - The startup and hold benches read it with a 0 V ammeter in the start-up cell's X pin, averaged over the last 10 us.
     - Own row ``startup_current_left``.
   * - DR-17
     - medium
     - ``tm_estimate`` missed at fs_hot, where the part that does not reverse was -0.361 mV on the nominal sample.
     - As DR-12, and DR-10 restores the first stage's gain at fs_hot.
     - Row ``tm_estimate`` on 30 samples at five corners.
   * - DR-18
     - medium
     - At sf_cold, sample 1, the open-loop sweep topped out below its target, so the open-loop offset moved by 2.1 mV for 1 mV. The sweep carried a different bias state from the closed loop.
     - The open-loop read saves the bias diode's current at every point and fails where it leaves the closed-loop value by more than 1%, or where VREF does not cross its target exactly once, rising.
     - Offset and sign benches. Unit tests ``test_open_loop_bias_walk_fails``, ``test_open_loop_crossing_twice_fails`` and ``test_single_crossing_twice_fails``.
   * - DR-19
     - high
     - An nfet_01v8_lvt mirror for the bottom margin raises the offset that does not reverse, because its gm/ID nears the pair's. The part that does not reverse reached 0.250 mV sigma at tt.
     - A plain nfet_01v8 at W/L = 6 and 864 um2 a side. LVT stacks were tried and made the bottom margin worse (``doc/failures.md``). The driver copies the mirror, and the phase margin is held at every corner in both TM states.
     - Row ``tm_estimate`` at five corners, row ``phase_margin`` and own rows ``phase_margin_tm_high`` and ``headroom_bottom``.
   * - DR-20
     - medium
     - A larger tail W/L cannot lower the tail's VDSAT while the tail shares PBIAS with the bias diode, and a wider unit on PBIAS raises the supply current to about 57 uA.
     - The tail has its own diode at W/L = 25 per uA, fed by one NBIAS unit, and six units of it. This adds 1 uA to the supply current. The family was W=100 L=4 and is now W=50 L=2, so that it wakes with the bias (R-1).
     - Own row ``headroom_top`` at five corners. Row ``supply_current``.
   * - DR-21
     - medium
     - Once the pair is drawn, every bench simulates its extracted netlist, so a fault patched into its schematic changes nothing that is simulated, and a probe by a schematic device name fails.
     - Faults on the pair are patches of the layout script, rebuilt by ``make layout``. The sign check edits a copy of the netlist by net name (GATE_A), and benches probe only nets labelled in the layout.
     - Own sign rows, and the faults check of ``signoff/eggref.toml``, ``signoff/eggref_core.toml`` and ``signoff/eggref_pair.toml``.
   * - DR-22
     - medium
     - The kit's pnp cell (6.7 um square) does not tile at its own size: the tap rings come 0.26 um apart and the PSDM rings 0.27 um apart.
     - The pnp cells are placed at a 6.44 um pitch, so the tap and PSDM rings merge.
     - DRC of eggref_core, with the kit's KLayout deck and Magic's full rules (``signoff/eggref_core.toml``).
   * - R-1
     - high
     - VREF follows the supply during start-up, to 1.60 to 1.70 V from the 10 us ramp and 1.65 to 1.85 V from EN, because the output source conducts with the bias while D2 is still low.
     - Twelve output units drive VREF from the start and the other ten join through a soft switch once core current is sensed. The bias kick is weaker, the first stage is woken with the bias, and D2 is pulled high while the kick runs and released over several microseconds (``runs/startup-peak.md``).
     - Own rows ``startup_peak``, ``startup_peak_samples`` (30 samples), ``enable_peak``, ``startup_cases_peak`` and ``startup_hold_peak`` at every corner.
   * - R-2
     - medium
     - The datasheet gives the noise totals and the resistor share only, so a user cannot see which device sets the noise.
     - The noise bench prints the share of Q1, the Q2 array, the resistors, the pair, the mirror and the rest at 1 kHz and from 0.1 to 10 Hz, with the devices found by model and net, and the datasheet tables them. Q1 makes 44% of the density at 1 kHz and 66% from 0.1 to 10 Hz, nearly all of it 1/f, and the mirror 32% at 1 kHz (``signoff sim signoff/eggref.toml noise --corner tt``, core and pair extracted).
     - Noise bench figures ``share_1k_*_pct`` and ``share_low_*_pct``, and the datasheet's noise table.
   * - R-4
     - medium
     - The amplifier, bias, start-up and top cell are schematics with estimated wiring, so the nets that set the loop and the start-up are estimates.
     - Every cell is drawn by a script of its own, sharing ``layout/kit.py``, and the top cell by ``layout/eggref.py``, which also writes the LEF. ``signoff/eggref.toml`` simulates every cell extracted, the amplifier included since its mirror's offset reverses with TM (R-5). The macro is extracted flat in a configuration of its own.
     - Each cell's configuration in ``signoff/`` (DRC, LVS, extraction and one row on that cell), and ``signoff/eggref_macro.toml`` (LEF, DRC, LVS and the row ``macro_vref`` at five corners).
   * - R-5
     - high
     - With the extracted amplifier in the offset bench the estimate error has a sigma of 0.163 mV over 30 samples at sf_cold, and sample 19 reads 0.615 mV. The load mirror's offset does not reverse with TM.
     - With TM high the mirror devices' drains swap between D1 and D2 as the pair's drains do, through transmission gates sized as the pair's, while the mirror's gate line stays on D1. Each column of pair and mirror then changes sides together, and the estimate reads the whole first stage. The amplifier is drawn with the switches and simulated extracted in every bench.
     - Row ``tm_estimate`` at five corners on the extracted amplifier. Own rows ``tm_estimate_sigma`` (at most 0.05 mV over 30 samples at every corner) and ``mirror_sign_tracking`` (bench ``mirror``: +1 mV on mirror device 1's gates moves the estimate as it moves the open-loop offset, within 10%). The fault ``mirror_unswapped``, a patch of the amplifier's layout script, fails that row and the amplifier's LVS.
   * - R-6
     - high
     - Supply dips of 10 us with 0.5 us edges peak at 1.414 V (to 1.3 V) and 1.672 V (to 1.2 V) at ff_hot, and 1.31 to 1.38 V at the other corners, because the loop winds D2 to the bottom while VDD is low and the output source returns with the supply.
     - A floor holds the driver near half its regulated current whenever it falls below that: a copy of a driver finger sinks against three quarters of a bias unit, and its shortfall returns to D2 through a current mirror of gain sixteen. In regulation the copy can carry twice as much, so only leakage reaches D2. Mirror and driver share L = 8 instead of 12, so the Miller capacitor turns the driver on as VREF rises (``runs/dip-peak.md``).
     - Own rows ``dip_peak`` (ten dips from 0.9 to 1.6 V, 10 and 100 us long, 0.5 us edges), ``dip_peak_slow_edges`` (supply returning over 5 and 20 us) and ``dip_recovery``, at every corner and both TM levels. The slow-edge row misses at the cold corners, where the first stage has no room below about 1.6 V, and is open in ``signoff/pending``.
   * - R-7
     - medium
     - The peak rows run at the five corners only; at ff, 125 C and 1.9 V with passives high the start-up peaks at 1.33 to 1.35 V.
     - The floor also holds the driver while the early output units bring VREF up, so VREF waits below its target until the late units join. ``make corners`` runs the start-up, enable, hold and dip benches at the three crossings.
     - ``runs/corners.md`` (``make corners`` on commit 3d065dc): the start-up peak rows hold at all eight corners, the crossing at ff, 125 C and 1.9 V with passives high included: at most 1.240 V from the ramp and from EN, and 1.259 V over the start-up cases and from the held state. The fast-edge dip row ``dip_peak`` misses at the ss_cold crossing with passives low (1.3036 V), with the slow-edge row open (R-6).
   * - R-8
     - medium
     - ``runs/corners.md``, ``runs/mc.md`` and ``runs/model.md`` were made with only the core and pair drawn.
     - ``make corners``, ``make mc`` and ``make model`` were run again with every cell extracted, the amplifier included.
     - ``runs/corners.md``, ``runs/mc.md`` and ``runs/model.md``, and the README's figures taken from them.
   * - R-11
     - low
     - The settling margins at ss_cold were thin: 0.892% for ``enable_start`` and 0.921% for ``startup_cases`` against 1%.
     - The floor keeps VREF below its target until the late units join, and the loop takes over from there without overshoot, so the reference settles sooner.
     - Rows ``enable_start`` and ``startup_cases``.
   * - R-12
     - high
     - At fs, 125 C, 1.9 V, 14 of 80 samples stayed near 0.9 V, because the push inverter tripped at the comparator's high level.
     - A common-source stage on a PBIAS load replaces it.
     - ``hot_start``, ``push_level_started``, ``runs/hot-start.md``.
   * - P-8
     - high
     - An LVT mirror in strong inversion cannot give a small offset and the drain margin at fs_hot together (headroom_bottom 0.093 V and 0.097 mV of estimate-error sigma in the review's trial).
     - The mirror's offset is made to reverse with TM instead (R-5), so the mirror stays a plain nfet at W/L = 6 and D1 does not move.
     - Own row ``headroom_bottom`` at five corners, and the rows of R-5.
   * - P-9
     - high
     - A static floor on D2 drawing 30 nA moved the estimate error by 0.51 mV at tt, because current into D2 does not reverse with TM.
     - The floor's output is a PMOS mirror whose input is the copy's shortfall, which is zero in regulation, so D2 sees only the mirror's leakage: 0.11 to 0.12 nA at tt and the cold corners, 0.54 nA at fs_hot and 0.94 nA at ff_hot, under the 2 nA budget (operating point of the amplifier's schematic beside the extracted core, pair, bias and start-up, a trial deck not kept).
     - Rows ``tm_estimate`` and ``tm_estimate_sigma``; own rows ``startup_hold`` and ``startup_hold_peak`` (the held start-up still releases).
   * - P-10
     - high
     - Removing the late units in every dip turns each dip into a start-up from the 11 early units, which had no margin (1.302 V on a sample at fs_hot, 1.33 to 1.35 V at the ff crossing with passives high).
     - The late units stay joined in a dip, and the floor keeps the driver conducting instead. The ramp's 30 samples run at fs_hot beside tt, and read at most 1.250 V over both.
     - Own row ``startup_peak_samples`` at tt and fs_hot, and ``runs/corners.md``.
   * - P-11
     - medium
     - Exact copies of a large mirror on D2 cost phase margin at fs_hot, and a driver at another L than the mirror's carries a systematic estimate error of 0.12 to 0.18 mV at sf_cold.
     - Mirror and driver are one device, W = 24 L = 8 fingers, two a mirror device and eight in the driver's four copies, at the mirror's current density. The floor's copy is a ninth finger of the same size.
     - Rows ``phase_margin`` and ``phase_margin_tm_high`` at five corners, and ``tm_estimate_sigma``.
   * - P-2
     - high
     - A driver held on until core current is sensed never releases, and an output source held off until after the amplifier peaks at 1.76 V on release.
     - Part of the output source (12 of 22 units) is always connected, so the held state reaches the sense, and the rest joins through a switch whose gate ramps down over about 10 us. D2 is pulled high only while the bias kick runs, which the held state leaves by itself.
     - Own rows ``startup_hold`` and ``startup_hold_peak`` at five corners, both TM levels and offset signs, and ``startup_cases_peak``.
   * - P-3
     - medium
     - After a brown-out to 0.9 V the sense still reads "started" at tt and ff_hot, and recovery peaks at 1.51 V at tt.
     - The bias and the first stage stay awake at 0.9 V, so the loop holds D2 near its working level through the brown-out, with the late units still connected. A sink on the comparator's output that re-armed the soft switch in a brown-out was tried and removed, because it gave the loop a second DC state with the loop opened (``doc/failures.md``).
     - Own rows ``dip_peak`` and ``dip_recovery``, whose dips reach 0.9 V, at every corner.
   * - P-6
     - low
     - The macro does not fit 0.035 mm2 at the density that the drawn pair reached.
     - The macro is budgeted at 0.042 mm2. As drawn it is 46,949 um2, 12% over, because the start-up repair added the ramp and fade capacitors, and the floor plan leaves channels between the cells (R-9).
     - The macro's area figure ``eggref.area_um2``, and the open item ``macro_area`` in ``signoff/pending``.

The reviewers found these points sound: loop polarity in both TM states, the VREF level once R2/R3 is set, the range of the swap gates, supply current, Miller capacitor area, resistor area and CI time.

One budget of the plan is not met. DR-7 asked for an open-loop gain of at least 70 dB, and the pair's own bench reads 61.5 dB at tt and 59.3 dB at fs_hot with the core as the load (``signoff/eggref_pair.toml``, extracted pair, amplifier schematic). The first stage's gain is set by the L = 2.8 pair's output resistance. PSRR at 1 kHz still holds with 7.4 dB to spare at every corner, crossing and supply end (57.4 dB at the ff_hot crossing with passives high, 1.7 V, ``runs/corners.md``), because the open-loop attenuation from VDD to VREF is near 18 dB, so no row depends on the missing gain.
