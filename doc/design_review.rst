.. ==============================================================================
.. design_review.rst  faults found in the plan and what covers them
.. ==============================================================================

NUTASK design review
====================

1. First review
---------------

The plan was read by reviewers with no part in it, who worked concrete cases through it by hand with the
kit's model cards. Nothing was simulated in the review. The table below gives each fault they could show,
the fix made in the plan, and the test or run that now covers it. The results are from the schematic, in
the runs named in the last column; "not built" means the part that covers the fault does not exist yet and
is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by, result now
   * - R1
     - high
     - The chain gain is 0.64 rather than 0.81, because the diode rectifier tracks its peak at 0.77 (body
       effect) and NMOS followers on the substrate give 0.83. The third pause of the 25 mV burst then
       misses the trip at tt.
     - Rectifier budgeted at 0.77; PMOS followers with each n-well on its own source (gain at least 0.95)
       into an NMOS pair; falling trip near 10 mV.
     - frame25 rows at tt: met (see the README's results). The model bench prints the follower gain, 0.9935
       to 0.9939, and the rectifier's incremental gain, 0.846 to 0.853, above the 0.77 of the plan (CI run,
       filter, followers and comparator extracted).
   * - R2
     - high
     - The burst budget ignored the filter's memory of the previous pause and the coil's 0.70 us envelope,
       so pause 3 has about 2 mV of overdrive and FMI is low for only 5.7 us.
     - Budget against pause 3 at each corner's RC; comparator delay at most 0.5 us at 3 mV overdrive.
     - frame25, frame50 and frame400 rows; delay bench (fall3_us).
   * - R3
     - high
     - A 0.5 us limiter attack cannot hold the antenna when the strong field comes on, since the
       unloaded envelope crosses 2.4 to 3.4 V in less than a carrier half-period.
     - The first cut, a diode stack charging G, reached 6.40 to 7.78 V. The limiter was rebuilt with a
       fast path whose gates FA and FB are driven from the coil within the rising quarter cycle (see R12).
     - clamp row: met, 3.19 V at ss, 3.29 V at tt and 3.38 V at ff (CI run of signoff run).
   * - R4
     - high
     - A 100 us release heals a strong-field pause in about 4 us, so FMI rises mid-pause.
     - Release time constant at least 1.5 ms, on a MIM hold capacitor; the clamp bench adds a 100% pause.
     - frame400 rows: met at tt, ss and ff, FMI low for 8.71 to 9.75 us (CI run). clamp row: met, see R3.
   * - R5
     - medium
     - The limiter window (idle at 2.4 V at ff 85 C, clamp 3.4 V at ss -20 C) is too narrow for the
       threshold spread of diodes and shunts.
     - Idle at 2.1 V at ff 85 C, steady clamp at most 3.2 V at ss -20 C, 0.4 V kept for attack. The
       revised limiter takes its thresholds from PMOS sense devices (see R11).
     - clamp row and frame50_mod: met. frame50 carrier rows (limiter against no limiter): met, see R11.
   * - R6
     - high
     - Fault F1 would give no figure: with a negative offset FMI is low at rest and a falling ramp never
       makes an edge.
     - The trip bench first drives the input 25 mV positive, then through zero and back, and prints
       fall_mv with its sign.
     - F1 on the trip row.
   * - R7
     - high
     - A model with unity followers misses the circuit by up to 4.4 mV, and a 10% wider follower moves the
       trip by only 2 to 3 mV, so F2 would not be caught.
     - The model carries the measured follower gain; both trips referred to A - VB; F2 halves one
       follower's current source.
     - model_trip: met, the model within 0.065 to 0.097 mV of the channel at A - VB (CI run, extracted
       core). F2 (the INN follower's current source at half width, in the schematic and the layout) is
       caught by model_trip. It moves the channel's trip by 31.8 to 40.4 mV, more than the plan's 15 to
       21 mV, while the comparator's own trip moves by under 0.1 mV.
   * - R8
     - medium
     - Leaving test mode with TIN below VBI leaves the filter charged to TIN - VBI, and FMI shows a false
       pause of 120 to 180 us.
     - The tester parks TIN at 1.4 V before it releases TEST_EN.
     - testmux bench, 20 ns TEST_EN edges: no edge on leaving with TIN at 1.4 V, two edges (the false
       pause) with TIN at 0.4 V.
   * - R9
     - medium
     - A free-running self-test counter at 13.56 MHz draws about 26 uW and breaks the power limit.
     - Clock gate opened by TEST_EN; counter held in reset outside test mode.
     - logic bench: no edge of the gated clock once TEST_EN is low, and the counter back at its reset
       values (logic.failures = 0). Flow power report of the routed counter outside test mode: 0.45 uW at
       the fast Liberty corner and 2.05 uW at the slow one (100 C), mostly leakage; in test mode 26.7 to
       37.0 uW with the tool's default activity.
   * - R10
     - medium
     - ngspice models res_xhigh_po without noise or temperature coefficient, so the filter's kT/C and its
       15% drift at 85 C are never simulated.
     - The datasheet adds the kT/C noise and the drift by hand; the burst budget uses the silicon RC.
     - noise bench: a lone res_xhigh_po of the filter's size gives 0.6% of its thermal noise, a lone
       res_high_po all of it, and the comparator's offset resistors give 25.7 to 28.4 uV rms at the input.
       kT/C of 26.4 to 31.5 uV rms is added by hand, and the falling trip is 40 to 69 times the total.
       Drift by hand (datasheet, section 5): RC of 48.7 us at ss -20 C and 22.0 us at ff 85 C on silicon,
       against 43.6 and 25.7 us simulated, so the slow corner leaves the plan's 46 us by 2.7 us. A scratch
       run at ss with the resistor 11.75% longer meets every frame row, with the filter lead at 350 us at
       0.38 mV (weak field) and 0.97 mV (strong field) against the own 1 mV. The model sweep with the
       silicon RC, run again with the release path and the coil's envelope, sees every pause once, but a
       200 mV dip at the weak field at ss gives 10.97 to 10.98 us against 10.94 us (listed in
       signoff/pending).

2. Second review
----------------

A second reading of the plan against the specification found the cases below. Each was checked with the
shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by, result now
   * - S1
     - high
     - With the limiter conducting and G held, the shunts are current sinks, so the antenna sees only the
       coil's 5.11 kohm. A droop of G of a millivolt or so during a pause restores the dip, and FMI rises
       early. A minimum depth alone lets a strong-field pause that collapses the antenna pass.
     - Not borne out by the first cut. With 1.08 mA of drive the shunts carry about 0.5 mA, and the dip
       at the antenna is a quarter of what ideal current sinks would give, because the held shunts load
       the antenna with about three times the coil's conductance. FMI stays low for the whole pause.
       The rows suggested by the case are kept as guards.
     - frame50_limiting rows: met at tt, ss and ff, FMI low for 9.02 to 9.47 us (CI run), with the depth
       set again for 50 mV at the antenna for the revised limiter (revised limiter note). frame400 depth
       0.150 gives 422 to 426 mV, and the own row frame400_mod_max holds it to 440 mV.
   * - S2
     - high
     - At strong-field turn-on successive antenna peaks alternate in sign, so the largest LA - LB can miss
       a higher negative peak on LB.
     - The clamp bench reports the largest magnitude of LA - LB and runs with the carrier starting at
       0 and at 180 degrees.
     - clamp bench at tt, ss and ff (CI run): the two polarities agree within 3 mV,
       because the limiter, rectifier and power path are symmetric in LA and LB. The row is met, see R3.
   * - S3
     - medium
     - With an idle window from 150 us, the filter still holds tens of millivolts from field-on at the slow
       corner, so a false dip in the window would not trip FMI and the idle row could not fail.
     - Start-up runs to 350 us, the idle window is 350 to 450 us, and the burst starts at 450 us. The
       frame benches print the filter lead A - VB at 150, 250 and 350 us.
     - frame50 at ss_1v62_m20C (signoff sim): lead 27.4 mV at 150 us, 2.3 mV at 250 us, 0.009 mV at
       350 us. Own rows frame50_settled and frame400_settled hold it under 1 mV at every corner. With the
       first-cut limiter frame400_settled read 1.27 mV at ff 85 C; with the revised limiter it reads 0.03
       to 0.44 mV (CI run), met.
   * - S4
     - medium
     - Entering test mode with TIN still parked at 1.4 V steps VB up by 0.9 V while A lags, so FMI shows
       a false pause that the self-test counter records, and its longest width saturates.
     - TIN must be at 0.4 V when TEST_EN rises and at 1.4 V when it falls. The self-test counter has a
       clear that the tester applies once FMI has settled in test mode.
     - testmux bench at tt (signoff sim), 20 ns TEST_EN edges: two edges on entry with TIN at 1.4 V, none
       on entry with TIN at 0.4 V; own row testmux_entry. Counter clear: logic bench, its clear check
       (pauses reads 0 when the burst starts).

3. Review of the revised limiter
--------------------------------

The first cut missed the clamp row by volts, and the limiter was revised into a held path and a fast path.
The revision was read by one reviewer with no part in it, and its first form (a mirror of gain N after the
stack, and a resistor in series with the hold capacitor) did not survive. The table gives the cases found
and the runs that now cover them. Every result comes from the CI run of `signoff run
signoff/nutask.toml` at tt_1v80_27C, ss_1v62_m20C and ff_1v98_85C (the limiter, rectifier, bias and test
mux from their schematics, the core extracted), and at the crossings from `make crossings`.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by, result now
   * - R11
     - high
     - A threshold set where N times the stack current equals the 8 nA bleed runs the stack at 80 to
       400 pA, where its corner spread is widest, so a stack that trips at 2.2 V at ff 85 C trips at
       3.4 V or more at ss -20 C.
     - The threshold compares a sense current with IH from IREF (1.4 to 1.8 uA). The DC sweep of the
       limiter threshold note showed that a stack still spreads by 0.53 V at 1 uA, while a 5 V PMOS with
       its gate on VDD spreads by 0.06 V over the corners, so both paths use such sense devices.
     - limiter_dc: held threshold 2.48 to 2.67 V at the corners and 2.31 to 2.84 V at the crossings, rows
       limiter_held_threshold (2.2 to 2.9 V) met. frame50 carrier against a scratch run with no limiter:
       +1.4% at tt, +2.0% at ss, +0.6% at ff, rows frame50_carrier_* (3%) met. clamp met.
   * - R12
     - high
     - A mirror of gain N scales threshold and attack current alike, so the attack still needs four
       decades over the bleed; and at field on the envelope grows 1.2 to 1.4 V between half-cycle peaks,
       so a path that reacts at the next peak is a volt late.
     - A fast path of its own: a 200/1 sense PMOS on each side drives a fast gate into 5 kohm within the
       rising quarter cycle, with the same kind of sense device as the held path so that the two track.
     - limiter_dc: fast threshold 0.12 to 0.14 V above the held one at every corner and crossing, 20 mA
       point at most 3.04 V (ss 1.98 V -20 C), rows met. clamp with both carrier polarities: 3.19 to
       3.38 V, and 3.56 V at ss 1.98 V (own row clamp_high_supply), met.
   * - R13
     - high
     - A resistor in series with the hold capacitor cannot give a lift that vanishes: small, the hold
       follows G within 15 ns; large, G integrates the burst on its own gate capacitance and keeps it for
       hundreds of microseconds.
     - The fast shunts sit on their own gates with a 5 kohm res_high_po pull-down and no hold, so they
       fall within about 30 ns; G takes only the integral part.
     - frame400 rows met (FMI low 8.71 to 9.75 us); clamp met; limiter_step with no field: G and the fast
       gates at femtovolts, rows limiter_gate_idle and limiter_fast_idle (50 mV) met.
   * - R14
     - medium
     - A step row that asks the held loop to settle within 10 us cannot pass, since the loop is an
       integrator and a -10% step is followed only at the bleed's rate.
     - The plan's settling limit was dropped, not any row of the specification. limiter_step prints both
       settling times and the antenna peak; stability is judged by the absence of a limit cycle.
     - limiter_step: peak 3.19 to 3.37 V (row limiter_step_peak, 3.6 V, met), ENV settled within 1 mV
       2.6 to 3.6 us after the +10% step and 36.6 to 46.5 us after the -10% step (printed).
   * - R15
     - medium
     - A 0.3 mV wander limit on raw ENV fails everywhere, because the rectifier's own ripple is 1.5 mV
       peak to peak.
     - ENV is averaged over whole carrier periods before the wander is read. The quiet windows open
       350 us after field on, since the filter's load on ENV settles over the first 250 us.
     - limiter_step: wander 0.10 to 0.15 mV, row limiter_step_wander (0.3 mV) met. frame400_settled
       0.03 to 0.44 mV, met.

4. Review beyond the specification
----------------------------------

Once the specification was signed off, the plan's deep-pause path, reference range and whole-channel
layout were read by one reviewer with no part in them, against the landed schematics, benches and figures.
Its burst timing was checked by a short calculation, not by a circuit simulation. The table gives the cases
found and the runs that now cover them. Unless a row says otherwise, each result comes from the CI run of
`signoff run signoff/nutask.toml` (the filter, followers and comparator extracted, the other blocks and
RELEASE from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by, result now
   * - R16
     - high
     - A release at the field's return ends every low on time, but the third pause of a deep burst starts
       9.44 us after the second while the filter still leads by 55 to 100 mV, so it falls 1.1 to 1.5 us
       late. Before the path was built, FMI was low up to 12.08 us after a 100% pause at the weak field at
       ss and 11.14 us after an index of 30% at ff.
     - RELEASE takes both edges of a deep pause from its own fast envelope ENVF: DEEP from its fall and RET
       from its rise against a lagging copy, sensed through a capacitive divider, with a latch beside the
       comparator's output. Pauses of up to 100 mV set neither detector.
     - Deep-pause rows met: 100% at the weak field 9.76 to 9.90 us (ss and ff), an index of 30% at the
       weak field 9.35 to 9.36 us (ff), 100% and an index of 30% at the strong field 9.29 to 9.47 us (ff).
       The third pause falls 0.02 to 0.34 us after its half-depth point (signoff sim of the same benches).
       Release bench at every corner: no DEEP or RET on steady drive or in dips up to 100 mV, DEEP at most
       0.44 us and RET at most 0.76 us after the half-depth points. frame25 and frame50 moved by at most
       0.10 us; frame400 gives 9.22 to 9.30 us. Model sweep: every pause of 400 mV or more at either field
       passes; 200 mV at the weak field at ss with the silicon RC gives 10.98 us, listed in signoff/pending.
   * - R17
     - high
     - The preset offset scales with IREF while the pair's random offset does not, so no nominal trip meets
       both ends of 0.8 to 1.2 uA.
     - The offset leg's current is to come from VBI over a matched res_high_po, through an amplifier with
       its own stability bench, after the channel is drawn.
     - Not built. The channel is still judged at 1.0 uA alone.
   * - R18
     - medium
     - Deep-pause frames at every corner and both fields, every row at both IREF ends and the extracted
       limiter would take CI to about 250 core-minutes, over 40 minutes on 8 cores.
     - New transistor rows run only where they bind: 100% at the weak field at ss and ff, an index of 30%
       at the weak field at ff, and both depths at the strong field at ff. The release bench is short and
       runs at every corner. The full set of depths runs on the model sweep.
     - Met for the rows. The deep-pause frames now start from a held filter, so the five runs take about
       27 core-minutes in that CI run. CI's wall time and cost are given under R19.

5. Review of the reference range and CI's cost
----------------------------------------------

After the release path landed, the reference range and its work order were read by one reviewer with no part
in them, against the plan, the landed comparator and release schematics, the operating points and run times
of a CI run, and the kit's resistor model. Nothing was simulated in the review. The cost finding comes from
that CI run's folders, and the release spread from a scratch run of the release bench at ff with 8 samples.
The table below gives each fault with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by, result now
   * - R19
     - high
     - One CI run cost 232 core-minutes (33 min 48 s on 8 cores): half of every frame run was field-on
       start-up at a 2 ns ceiling, and limiter_step ran 670 us at 1 ns. On a 2-core machine, where CI has
       120 minutes, it would not land.
     - frame25 and frame50 keep their field-on start-up; the other frames, limiter_step and power hold the
       filter through start-up with a bench element and open their first window 20 us after letting it go.
       Steps and tolerances change only with a convergence run.
     - Not met. CI took 189.1 core-minutes and 28 min 2 s on 8 cores, on a clean clone with an empty HOME
       and the system PATH (232 and 33 min 48 s before), within the 30-minute aim. With every block drawn and
       extracted, and the fingers joined, it took 179.6 to 208.1 core-minutes and 28 min 42 s to 33 min 7 s
       in four runs (CI cost note, section 7), against 150 core-minutes. Trials of a coarser step for
       limiter_step, the release bench and the clamp, of chgtol and of device bypass moved figures beyond
       the stated amounts and were not taken (CI cost note, section 3). Listed in signoff/pending.
   * - R20
     - medium
     - RELEASE's thresholds had never run over mismatch; 8 samples at ff gave V_DEEP of 70 to 89 mV and a
       least RET margin of 16.1 mV in a shallow dip.
     - The release_threshold bench holds D about its rest with a bench source and sweeps it in 1 mV steps,
       30 samples at each corner, with rows against D's largest fall and rise in and after dips of up to
       100 mV and its rise after an index of 10% (an 18% dip), each from the release bench at that corner.
     - Met in every sample on the schematic first. On the extracted RELEASE other draws set RET at 33.5 mV
       at tt and 28.5 mV at ff, under the bounds (sigma 9.4 mV), so the detector pairs and mirror loads
       grew to 16 um2 a device (RELEASE layout note, section 7). Met in every sample since (signoff run of
       signoff/nutask.toml, commit 2d2df25, every block extracted): DEEP sets 85.5 to 110.5 mV below rest at
       tt, 94.5 to 124.5 mV at ss and 75.5 to 97.5 mV at ff, against bounds of 36.0, 37.7 and 33.9 mV; RET
       sets 51.5 to 64.5, 56.5 to 70.5 and 44.5 to 57.5 mV above rest, against 36.1 to 102.2, 36.0 to
       105.4 and 35.0 to 96.6 mV, with a sigma of 3.3 to 3.5 mV. The least margin is 9.5 mV, RET above the
       quiet rise at ff.
   * - R21
     - high
     - The offset is M2's drain current, half the tail that M4 mirrors from IREF, so a converter current
       added beside the tail would leave about half the trip scaling with IREF.
     - M4 moves onto the converter's mirror, so CORE gains a bias net and is drawn again, as RELEASE is.
     - Not built. The channel is still judged at 1.0 uA alone.
   * - R22
     - high
     - The nominal trip is bound from both sides: the worst ff sample at 0.8 uA needs about 10.8 mV at tt,
       and frame25 at tt loses about 0.35 us a mV.
     - Both bounds stand; the converter's gain spread stays under 3% sigma, and the random offset comes
       down if both cannot hold.
     - Not built.
   * - R23
     - medium
     - With the tail at VBI over a resistor the comparator follows the resistor corner, and the 3 mV delay
       at ff 85 C with slow resistors and 0.8 uA rises to about 0.52 us.
     - The crossings run again with the converter, and the 3 mV delay runs at 0.8 uA at ff.
     - Not built.
