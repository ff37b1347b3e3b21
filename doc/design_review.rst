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
     - frame25 rows at tt: met (see the README's results). Follower and rectifier gains in the model bench:
       not built.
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
     - G reaches its 20 mA level within half a carrier period after the antenna passes 3.0 V. Not met
       by the first cut. A stack of diodes strong enough to catch field-on at ss -20 C compresses the
       weak field at ff 85 C, so the fix needs a limiter whose threshold comes from a reference.
     - clamp row: unmet, 7.27 V at tt, 7.78 V at ss and 6.40 V at ff (clamp bench, signoff sim). The
       attempts are recorded in the notes, and the row is listed in signoff/pending.
   * - R4
     - high
     - A 100 us release heals a strong-field pause in about 4 us, so FMI rises mid-pause.
     - Release time constant at least 1.5 ms, on a MIM hold capacitor; the clamp bench adds a 100% pause.
     - frame400 rows: met at tt, ss and ff, FMI low for 8.24 to 9.54 us (signoff sim). clamp row:
       unmet, see R3.
   * - R5
     - medium
     - The limiter window (idle at 2.4 V at ff 85 C, clamp 3.4 V at ss -20 C) is too narrow for the
       threshold spread of diodes and shunts.
     - Idle at 2.1 V at ff 85 C, steady clamp at most 3.2 V at ss -20 C, 0.4 V kept for attack.
     - clamp row; frame50_mod at ff 85 C.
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
     - model row and F2: not built.
   * - R8
     - medium
     - Leaving test mode with TIN below VBI leaves the filter charged to TIN - VBI, and FMI shows a false
       pause of 120 to 180 us.
     - The tester parks TIN at 1.4 V before it releases TEST_EN.
     - testmux bench: no edge on leaving with TIN at 1.4 V, two edges (the false pause) with TIN at 0.4 V.
   * - R9
     - medium
     - A free-running self-test counter at 13.56 MHz draws about 26 uW and breaks the power limit.
     - Clock gate opened by TEST_EN; counter held in reset outside test mode.
     - logic bench and flow power report: not built.
   * - R10
     - medium
     - ngspice models res_xhigh_po without noise or temperature coefficient, so the filter's kT/C and its
       15% drift at 85 C are never simulated.
     - The datasheet adds the kT/C noise and the drift by hand; the burst budget uses the silicon RC.
     - noise bench and datasheet calculation: not built.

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
     - frame50_limiting rows: met at tt, ss and ff, FMI low for 8.42 to 9.66 us (signoff sim).
       frame400 depth 0.193 gives 406 to 433 mV, and the own row frame400_mod_max holds it to 440 mV.
   * - S2
     - high
     - At strong-field turn-on successive antenna peaks alternate in sign, so the largest LA - LB can miss
       a higher negative peak on LB.
     - The clamp bench reports the largest magnitude of LA - LB and runs with the carrier starting at
       0 and at 180 degrees.
     - clamp bench at tt, ss and ff (signoff sim): both polarities give the same peak, because the
       limiter, rectifier and power path are symmetric in LA and LB. The row is unmet, see R3.
   * - S3
     - medium
     - With an idle window from 150 us, the filter still holds tens of millivolts from field-on at the slow
       corner, so a false dip in the window would not trip FMI and the idle row could not fail.
     - Start-up runs to 350 us, the idle window is 350 to 450 us, and the burst starts at 450 us. The
       frame benches print the filter lead A - VB at 150, 250 and 350 us.
     - frame50 at ss_1v62_m20C (signoff sim): lead 27.4 mV at 150 us, 2.3 mV at 250 us, 0.009 mV at
       350 us. Own rows frame50_settled and frame400_settled hold it under 1 mV at every corner. With the
       strong field at ff 85 C, ENV wanders by about 1 mV as the limiter gate charges and bleeds, and
       frame400_settled reads 1.27 mV (signoff sim), listed in signoff/pending.
   * - S4
     - medium
     - Entering test mode with TIN still parked at 1.4 V steps VB up by 0.9 V while A lags, so FMI shows
       a false pause that the self-test counter records, and its longest width saturates.
     - TIN must be at 0.4 V when TEST_EN rises and at 1.4 V when it falls. The counter, not built yet,
       gets a clear that the tester applies once FMI has settled in test mode.
     - testmux bench at tt (signoff sim): two edges on entry with TIN at 1.4 V, none on entry with TIN at
       0.4 V; own row testmux_entry. Counter clear: not built, listed.
