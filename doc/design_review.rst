Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and a second reading of the plan and the specification followed. Each finding below gives
the failing case, its severity, the fix in the design and the row or run that now covers it.
The rows are those of the specification's limits and of the project's own configuration,
`signoff/tinsel_front.toml`.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The auxiliary gate was fed from the port ahead of Cin, so it lagged the main gate by
       about 20 degrees with a matched port and a third of the main gm'' could not be
       cancelled, which capped the IIP3 gain over the grounded auxiliary near 4.8 dB.
     - serious
     - Cina runs from the main gate node to the auxiliary gate (lna_feedback), so both gates
       see one voltage up to a real ratio.
     - Row ds_gain at tt (dsgain bench), and the window sweep (`make window`).
   * - DR2
     - The wake-up could not close: the one-shot recovered too slowly for a short sleep, the
       reference alone could not charge the gate network in time, and pass switches on the
       bias nodes stop conducting at ss_cold.
     - serious
     - The one-shot's delay capacitor is discharged while EN is low (lna_enable), PMOS charge
       legs from VDD feed VBM and VCAS during pre (lna_switch), and no pass switch carries a
       bias node. VBA has no leg, because the main gates' rise already carries it past its
       final value through Cina and Rba.
     - Rows wake and function at every corner (wakeup bench: a cold wake and a wake after a
       60 ns sleep, shorter than the pre pulse).
   * - DR3
     - The replicas did not sit at their devices' drain voltage, so DIBL moved the
       subthreshold auxiliary current by up to 2.4 times at ff_cold and over-cancelled.
     - serious
     - VCAS comes from a replica branch in lna_bias_main, and both replicas are cascoded from
       that VCAS, so their drains sit where M1 and M1a sit.
     - Row iip3 at every corner, and the window sweep at tt, ss_cold and ff_cold.
   * - DR4
     - The impedance rows can pass an amplifier that oscillates, and loops inside the macro
       are not seen at the ports.
     - serious
     - A kick row was added: input current impulses (differential and common mode) and a VDD
       step, with the ringing 40 to 50 ns later judged against the first 10 ns.
     - Row stability_kick at every corner (kick bench), with rows stability_input and
       stability_output.
   * - DR5
     - IBIAS clamped to VSS while asleep would carry the reference current, five times the
       leakage limit.
     - serious
     - The reference path is broken by footers at VSS while asleep, so the source stops at its
       compliance. The bench feeds IBIAS from an sg13_lv_pmos source on VDD.
     - Row leakage at ff_hot (sleep bench), and the planted fault en_driver_polarity.
   * - DR6
     - VCAS held at VDD kept the cascodes on while asleep, leaving M1 and M1a without a stack.
     - moderate
     - VCAS is pulled to VSS while asleep (lna_switch).
     - Row leakage at ff_hot (sleep bench).
   * - DR7
     - A long wakeup run on an extracted core could reach signoff's time limit per run, and a
       planted fault on it would run it five times.
     - serious
     - The wakeup bench simulates 3 us at about 20 points per RF cycle and takes the final
       gain in the same run. The planted faults aim at the power and sleep benches.
     - CI wall time, recorded in the README. The extracted ss_cold wakeup run waits for the
       drawn core and is on the pending list.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The cancellation rests on weak-inversion matching between M1a and its replica, where
       20 mV of threshold difference moves the auxiliary current by 1.8 times, and no row
       drew mismatch samples on the linearity figures.
     - serious
     - The DC residue of main plus auxiliary gm'' on the real bias blocks was measured over
       20 samples. The main replica, one 1.44 um finger at 100 uA, dominated the spread,
       because VBM sits where gm'' is steep, so it now has four fingers at 400 uA. The shunt
       feedback already holds the IIP3 with the auxiliary grounded at +7.7 dBm or more at
       every corner, so no residue can bring the IIP3 near -3 dBm, and the row is set on the
       IIP3 itself rather than on the DC residue.
     - Row iip3_mismatch (IIP3 on 10 fixed-seed mismatch samples at every corner). The DC
       residue over 20 samples a corner is a design sweep (`make residue`). Its ratio of
       summed to main gm'' spans 0.006 to 8.8 over the corners while the IIP3 stays above
       +8 dBm, because the feedback adds a third-order term of its own, so the DC residue is
       recorded and not gated.
