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
       gain in the same run. The planted faults aim at the power, sleep and lvs checks. The
       extracted core is simulated with its fingers merged into the schematic's instances.
     - The timed extracted runs at ss_cold (doc/fingers.rst) and the CI wall time (README).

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

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The auxiliary-gate loop was clipped at 1.08 V. At ss_cold its PMOS mirror was 0.175 V out
       of saturation and M1a ran at 6 uA a side against 56 uA at tt, so the auxiliary was off
       at both slow corners.
     - serious
     - lna_bias_aux was re-planned: the cascoded replica's current is turned twice and sunk
       from node w, and a weak-inversion follower over an rppd tail makes VBA. The worst
       saturation margin of the loop is now 68 mV (ss_cold), and M1a runs at 50 to 89 uA a
       side over the corners. VBA lands on the window peak within 20 mV at tt, ss_hot,
       ff_cold and ff_hot, and 25 mV below it at ss_cold, where the peak asks for about 2.5
       times the auxiliary current that a fixed density ratio gives. That miss costs 3.3 dB
       of IIP3 at ss_cold, which still leaves the row with more than 15 dB of margin.
     - Operating-point table (`make op`, doc/op.rst). Window sweep at five corners with the
       replica's VBA marked (`make window`, on the schematic core). Row ds_gain_corners
       (IIP3 gain over the grounded auxiliary at every corner, aim 6 dB).
   * - R2
     - M1's drain margin at ss_cold was 0.12 V at rest and 0.08 V under the two -25 dBm tones.
     - moderate
     - The VCAS branch is now M2c over a weak-inversion diode of M1's length, which lifts the
       drain at ss_cold from 0.38 to 0.42 V. The margin is 168 mV at rest and 129 mV under the
       tones, short of the 150 mV aimed for. A cascode of twice the width reached 165 mV
       under the tones but cost IIP3 at ss_cold, so it was not taken.
     - Operating-point table at ss_cold with and without tones (`make op`).
   * - R3
     - MN and MI of the reference mirror sat at different drain voltages, so the main current
       was 7 % high at tt and 13 % at ff, and M2R and M2AR were in triode at ff_hot.
     - moderate
     - The reference is a self-biased cascode mirror, so MN copies IBIAS within 2.5 % at every
       corner. Every replica device is saturated at every corner. MP2, the VCAS pull-up, is
       in triode wherever VDD clips VCAS, which is intended.
     - Row idd at tt. Operating-point table.
   * - R4
     - The noise figure at ss_hot was 4.81 dB on the schematic, with the drawn core still to
       add wiring at the input.
     - serious
     - Rbm was raised to 4.8 kohm and Rf to 462 ohm (tt), the most that kept the IIP3 gain over
       the grounded auxiliary above 6 dB at tt. The schematic gives 4.60 dB at ss_hot. The
       input paths are worked out from the drawn geometry (doc/wiring.rst).
     - Row nf at every corner on the extracted core. Wiring resistances printed by
       `make layout`.
   * - R5
     - The wake-up measurement took the final amplitude from the last 20 ns with no flatness
       check and no check of the record, so a slow tail, a late settling, a step in the final
       window or a truncated file could pass.
     - serious
     - Each wake is judged against a final value shown flat (block means within 0.05 dB) over
       at least 400 ns that start at the 1 us limit, and a record that stops short fails.
       The kick post script refuses a record that ends before, or begins after, any window
       it reads, and every public measurement refuses NaN, repeated or unsorted points.
     - Tests of each failure class on generated cases in tests/cases (tests/test_wakeup.py),
       with the worst-wake and worst-gain picks tested with the wakes in both orders.
       Kick records with known ratios, cut and garbled (tests/test_kick.py), and the input
       checks of tests/test_measure.py.
   * - R6
     - Comments disagreed with the circuit (VBA's pole, XMSB's region, the PMOS mirror's
       region, M1's drain at ss_cold, the replica ratio, the current per side).
     - moderate
     - The comments of the changed blocks give figures of a named operating-point run, and
       XMSB no longer exists.
     - Reading of lna_bias_main, lna_bias_aux and lna_feedback.
   * - R7
     - IIP3 is quoted at -25 dBm tones, above which the fifth-order term takes over.
     - moderate
     - The tone-power sweep runs from -40 to -10 dBm on the transistors and the model at tt,
       ss_cold and ff_cold. At tt the intercept is flat within 0.8 dB up to -20 dBm and reads
       12.6 dBm at -15 dBm, and the datasheet quotes the intercept with its power.
     - `make model-sweeps` (doc/model_power.csv), and the datasheet's curve of
       intermodulation against tone power.
   * - R8
     - Near 1 dB compression the cascode drains swing above the highest supply.
     - moderate
     - A single tone swept to +5 dBm holds every MOS device's terminal voltages against the
       kit's 1.65 V rating. The cascode's drain to source sets the limit at -5 dBm at ff_cold
       and -2.5 dBm at tt, and the datasheet gives it as the absolute maximum input.
     - `make datasheet-curves` (doc/datasheet/amax.csv), and the datasheet's absolute maximum
       ratings.
   * - R9
     - A single polynomial fitted from sweeps that move both gates together overstates the
       auxiliary's cubic term and cannot make the window sweep.
     - serious
     - The model has a series per device on its own terminal voltages, so the auxiliary's
       gate sees its own voltage through Cina and its own gate capacitance. The series are
       fitted from the extracted core's own devices rather than the core's output current,
       because the cascode node and M1a's gate charge also had to be modelled (design-failure
       notes), and the auxiliary is refitted at each VBA for the window sweep.
     - Row model_iip3 at tt, the project's row model_iip3_corners, and the model's
       sweeps of tone power and VBA against the transistors (`make model-sweeps`).
   * - R10
     - Finger-by-finger extraction could make a dsgain run approach signoff's limit per run.
     - serious
     - Timed runs at ss_cold on the finger-by-finger netlist took 888 s (wakeup), 507 s
       (twotone) and 1073 s (dsgain), so the fingers are merged into the schematic's
       instances, and the two-tone benches run at a fifth of their former CPU time.
     - Timed runs (doc/fingers.rst) and CI wall time (README). Two-tone time step and span (numerics
       study). The merged and the finger-by-finger netlists compared bench by bench, with
       their run times (`make fingers`, doc/fingers.rst): on the current circuit the
       finger-by-finger netlist holds the IIP3 gain over the grounded auxiliary at tt
       (6.52 dB), which it missed on the previous one (5.92 dB).
   * - R11
     - The extraction is capacitance only, so wiring resistance at the input, on the source
       return and on the drains is not simulated.
     - serious
     - `make layout` works out each input path, the source return and each drain net from the
       drawn geometry and stops when one passes its limit (1 ohm, 0.2 ohm and 0.3 ohm). The
       drain limit comes from forced-VBA runs at tt, where 1 ohm in the drain cost 0.4 dB of
       IIP3 gain over the grounded auxiliary.
     - doc/wiring.rst, printed by `make layout` on every build.
   * - R12
     - Slow transistors with the low passive corner lower Rf, so the noise figure could miss
       5 dB at a crossing that no locked corner reaches.
     - serious
     - ac, noise and twotone were run on the extracted core at eight crossings, and now at
       every point of the grid of conditions of use (finding R15).
     - Crossings record (doc/crossings.rst, `make crossings`).
   * - R13
     - A planted fault in the Verilog-A or its fit cannot stand for the second circuit fault,
       since a circuit slip moves the model and the transistors alike and the agreement row
       alone cannot catch it.
     - moderate
     - The second circuit fault makes lna_bias_aux tap a whole finger of M1 instead of half a
       finger. The model is fitted at the bias that this block sets, so on the patched copy
       its IIP3 falls from 18.21 to 17.00 dBm while the transistors' falls from 19.07 to
       15.35 dBm (commit 982a7fa).
     - Fault aux_tap_whole_finger, caught by row ds_gain at tt (4.13 dB), and its model run
       (`make fault-model`).

Review of the signed-off macro and of the plan for the conditions of use
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - On a fresh clone the README's main job (`make typical`) stopped at once, because no
       target built the extracted core that the configuration names.
     - serious
     - Every make target that simulates through the configuration (`typical`, `sim`,
       `residue`, `crossings`, `fingers`, `levers` and the model targets) depends on
       `make extract`.
     - The README's command, run as printed on a fresh clone of commit f3f554f with an
       empty HOME: every row at tt in 104 s.
   * - R15
     - The kit's MOS and passive corners are independent, and the noise figure was 5.13 dB at
       ss MOS with low rppd and cap_cmim, 1.08 V and 85 C on the extracted core.
     - serious
     - Cin doubled to two 8 pF units a side, wider MI and MN in the reference mirror, 4.6 %
       more main current and the tank tuned below the band, chosen from the lever sweep (R21).
       The worst point of the whole grid now reads 4.88 dB. The aim of 0.3 dB of margin is
       missed at two points (4.88 and 4.85 dB), which stay in signoff/pending.
     - `make crossings` over the whole grid (doc/crossings.rst), and row nf_crossings of
       signoff/crossings.toml.
   * - R16
     - The stability of the auxiliary bias loop was not shown, and the kick row cannot see a
       loop that rings at a few MHz.
     - serious
     - The loop_aux bench breaks the loop at the follower's gate with Tian's injections, the
       rest of the macro awake. The capacitor on w is now 2 pF, because 1 pF left 42.3
       degrees at the worst condition.
     - Row loop_aux_pm at every corner (signoff/tinsel_front.toml; least 61.79 degrees at
       ff_cold in the clean-clone .ci/run of commit f3f554f), and the wakeup bench for the
       loop's settling from sleep.
   * - R17
     - The worst conditions for the noise figure, the gain and the IIP3 lie off the five
       locked corners, so a regression there would pass CI.
     - moderate
     - signoff/crossings.toml holds the four conditions of the grid closest to a limit as its
       corners, with binding gain, IIP3, noise-figure and phase-margin rows.
     - `signoff run signoff/crossings.toml` in `make check`.
   * - R18
     - Only the core is drawn, and there is no macro GDS or LEF.
     - serious
     - lna_bias_main, lna_bias_aux and lna_enable are drawn with their matching (interdigitated
       mirrors with dummies, matched pairs, each replica in its core device's own fingers and
       orientation beside the core), and lna_macro places the four leaves, wires them and puts
       its pins on its boundary. `make lef` writes its abstract. Every binding row holds with the
       four leaves drawn and extracted.
     - signoff/lna_bias_main.toml, lna_bias_aux.toml, lna_enable.toml and lna_macro.toml (drc,
       lvs, pex, lef and each one's row); signoff/tinsel_front.toml with the four leaves drawn;
       `make klayout-lvs` on every leaf and the macro.
   * - R19
     - The IIP3 gain over the grounded auxiliary at tt had little margin on the merged netlist
       and none on the finger-by-finger one.
     - moderate
     - The tank tuned below the band lowers the output's common-mode impedance at the sum
       tone, which raised the IIP3 gain at tt to 7.85 dB on the merged netlist and 6.52 dB
       finger by finger (`make fingers` on the new core).
     - Row ds_gain at tt; doc/fingers.rst and doc/levers.rst.
   * - R20
     - Nothing bounds the VSS drop between the core's source return and the replicas' sources
       once the bias blocks are drawn beside the core.
     - serious
     - The macro's VSS pin is the core's source-return band continued in TopMetal2, and each
       bias block reaches the band on a TopMetal2 line of its own that carries only its bias
       current. The layout scripts work out the drop from the band to each replica source from
       the drawn shapes and stop above 3 mV: 0.63 mV to M1r, 0.59 mV to M1c and 0.079 mV to the
       M1a replica. The flat macro's IIP3 and IIP3 gain at tt (19.09 dBm, 7.90 dB) agree with
       the leaves' (19.08 dBm, 7.86 dB).
     - The resistance report of `make layout` (doc/wiring.rst); `make macro-compare`.
   * - R21
     - The noise fix and the IIP3 gain pull against each other.
     - serious
     - The levers were compared in one sweep of the noise figure at the worst condition
       against the IIP3 gain at tt, on both the merged and the finger-by-finger netlists,
       each variant drawn and extracted. The chosen design reads 4.88 and 4.92 dB against
       7.85 and 6.52 dB; every variant with a lower noise figure fails the IIP3 gain finger
       by finger, leaves it under its 6.5 dB aim, or fails the wake at ss_cold.
     - `make levers` (doc/levers.rst).
   * - R22
     - The auxiliary loop's least phase margin lies at ff, -40 C, low cap_cmim and high rppd,
       which no locked corner combines.
     - moderate
     - loop_aux runs at every point of the grid, and its least-margin condition is a corner of
       signoff/crossings.toml.
     - doc/crossings.rst; row loop_aux_pm_crossings.
   * - R23
     - A flat extraction of the whole macro would have about 700 fingers and slow the wakeup
       run toward the CI budget.
     - moderate
     - The flat macro's 730 fingers are merged into 112 devices, as the core's are. One
       wakeup at ss_cold took 97 s on the merged netlist and 625 s finger by finger (522.2
       against 530.0 ns, 16.53 against 16.17 dB, on commit 57d0ba6).
     - Row macro_function (signoff/lna_macro.toml); the timed runs in doc/layout.rst.

Review of the drawn macro and of the plan for the cancellation
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The wakeup runs at ss_cold of signoff/tinsel_front.toml, lna_enable.toml and
       lna_macro.toml, and the sleep bench at ss_cold, fell back to a transient operating point.
     - serious
     - The node was not the delay rppd's body but hv and pa of lna_bias_aux, which have no DC
       path while asleep, with the header and the tap both off. Two enb-gated pull-downs (XMHD,
       XMPD) now hold them at VSS, drawn beside XMWD.
     - The wakeup runs of the three configurations at every corner, and the sleep bench at ss_cold
       and ff_hot, all start from their DC operating point (`signoff sim` on the tree with the
       pull-downs drawn). `make check` fails if any wakeup run of the three configurations falls
       back (`python3 -m tinsel.oplog`).
   * - R25
     - The cancellation works near typical only: the IIP3 gain over the grounded auxiliary was
       5.2 dB at both slow corners and 2.2 dB at ff_hot.
     - serious
     - The cause is found (doc/cancellation.rst): M1a sits on its own gm'' peak at every corner,
       the peak falls short of what the amplifier asks at 85 C and overshoots it at -40 C, and
       the cascode node's swing on M1's drain sets that demand. Three attempts (VCAS, M1a width
       with cascode changes, a temperature-law tap) each lost another corner, so none was kept.
       The aim stays open.
     - `make curves`, `make window` and `make cancellation` (doc/cancellation.rst); row
       ds_gain_corners, printed as an aim; signoff/pending; the design-failure notes.
   * - R26
     - The README had grown to 442 lines of run records, and tinsel/ mixed the measurement code
       with the record generators.
     - minor
     - The README holds the design, its block diagram, results with margins, ports and the two
       commands; the records are in doc/ (layout.rst, crossings.rst, fingers.rst, datasheet.rst).
       The generators are in records/, and tinsel/ keeps what the benches, the model and the tests
       import. Every make target is unchanged.
     - Reading the README and the tree. The tests of the crossings, levers and table generators
       import them from records/.
   * - R27
     - The plan's 30 mV window and 6 dB at every corner exclude each other in weak inversion.
     - serious
     - The budget is now the replica's VBA against the null: -7.5 to +5.8 mV at -40 C and
       -11.6 to +9 mV at 85 C, for the systematic error and the worst fixed-seed sample together.
       The window record shows the 6 dB range at each corner: the replica is inside it at tt and
       ff_cold, 25 mV above it at ss_cold, and there is none at ss_hot and ff_hot.
     - doc/window.csv with 5 mV steps near the best point; rows ds_gain_corners and
       iip3_mismatch; signoff/pending.

Review of the datasheet's operating conditions
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The source's common-mode termination was unnamed; open, it breaks the cancellation.
     - moderate
     - The datasheet and README name each side returned to VSS through 50 ohm.
     - No run opens the common mode; the datasheet states it as a failing case.
