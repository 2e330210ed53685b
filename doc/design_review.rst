Design review
=============

The plan was reviewed before design work began, and the cases below were found by working it by hand. Each finding is covered by a row of ``signoff/eggref.toml`` or by a recorded run, named in the last column. Rows marked *own* are the project's, beside the specification's.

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
     - Row ``phase_margin`` at every corner. The loop bench prints crossover, DC loop gain, the dominant pole, the single second pole that stands for the rest, the excess lag at crossover and the pole at Y. The mirror doublet and the output pole are not yet separated (listed in ``signoff/pending``).
   * - DR-3
     - high
     - With the pair's well at its tail, the pair has no drain-source voltage left at ff_hot, where X falls to 0.55 V. At ss_cold the top of the pair had 0.13 V with the small pnp unit.
     - Large pnp units, the pair's well at VDD, a mirror with low VGS at ff_hot, current units with W/L = 4 for a low VDSAT, and both margins printed.
     - Own rows ``headroom_top`` and ``headroom_bottom`` on the top bench at every corner.
   * - DR-4
     - medium
     - The W0p68L0p68 pnp unit runs near its knee with 219 ohm of emitter resistance, so delta VBE is 90 mV instead of 82 mV and VREF passes 1.27 V.
     - pnp_05v5_W3p40L3p40 units (delta VBE 83.3 mV at 5 uA, 27 C). R2/R3 became 55/9 = 6.11 for zero slope near 40 C.
     - Rows ``vref``, ``vref_typ`` and ``tc`` at every corner.
   * - DR-5
     - medium
     - The 6.4 mV sigma budget left out the BF and mirror terms and used G = 7. Recomputed near 6.7 mV, a 30-sample sigma fails the 7 mV limit in a third of designs.
     - Budget a true sigma of 5.5 mV, with large pnp units and 600 um2 pair devices.
     - Row ``sigma`` (30 samples) and the stretch row ``sigma_stretch``.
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

The reviewers found these points sound: loop polarity in both TM states, the VREF level once R2/R3 is set, the range of the swap gates, supply current, Miller capacitor area, resistor area and CI time.
