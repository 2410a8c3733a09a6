Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan, and a second time on the revised plan. Each finding below names
the case that fails, how serious it is, what was done about it, the test or run that covers
it, and where that test stands at this commit. Unless an entry says otherwise, results are
from the CI run of commit ce8186f on a clean clone, in which every leaf cell is simulated from
its extracted layout and the two comparator columns with them. V1, V2, V7, W1 and W4 give the
CI run of commit 79f9f13, which met every row of that run again.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - R1
     - An odd Gray counter that increments from 12'hFFF saturates after 1365 counts: an odd
       column with its dark input at 1.25 V and its signal at 0.45 V clips, and its span
       reads about 751 codes.
     - serious
     - The odd state is always the bitwise complement of the even state and holds at
       12'h7FF. Both columns decode with gray2bin(code ^ start).
     - ``tb/ws_ctrl_tb.sv`` (``make logic``): never-flip codes, flip at clock 3891 in both
       columns, code1 == ~code0 on every clock, spans of 3277 in both orders.
     - Passes, 0 failures. The top bench reads spans of 3289 to 3299 codes in both columns
       over the corners.
   * - R2
     - With the OTA's named input INP on RAMP, an OTA drawn the usual way never sinks from a
       discharged C_CAL, and every code is 4095.
     - serious
     - I_OUT = gm (V_INP - V_INN), INP = VTGT and INN = RAMP through S_SMP.
     - ``ota`` bench (row ``ota_sign``) at every corner; planted fault
       ``ota_inputs_swapped``. Calibration from VCTRL = VDDA belongs to the model bench.
     - ``ota_sign`` is 1 at every corner. From a discharged C_CAL the model enters the 8 mV
       band in 7 to 8 phases (``cal_phases``) and the transistors in 6 to 7
       (``acquisition_phases``).
   * - R3
     - VCTRL, referred to VDDA, leaves the OTA's output range at ss_cold, 1.62 V, load 1.3,
       and the loop parks with the ramp crashed.
     - serious
     - Standard-threshold VI device, lvt OTA pair with wells on VDDA, I_VI R_S of
       0.17 V, C_O on RAMP.
     - ``window`` bench (row ``vctrl_window``) at every corner and loads 0.7 and 1.3.
     - Met after S1: the least margin is 0.137 V (ss_cold, load 1.3) against 0.1 V.
   * - R4
     - Closing S_CAL dumps C_OUT x VCTRL onto C_CAL, 14 to 22 fC at ff_cold, a lock shift of
       2.5 to 3.5 mV.
     - serious
     - S_PARK holds OTA_OUT at VPARK, a replica of VCTRL in ws_bias, outside calibration.
       Break-before-make inside ws_switch.
     - ``charge`` bench (row ``charge_per_phase``) at VCTRL 0.3, 0.6 and 0.9 V.
     - Met after U1, with the park node on ws_park: 0.15 to 0.21 fC, and 0.44 fC
       at mean + 3 sigma of 10 mismatch samples (ss_cold and ff_hot).
   * - R5
     - K = 0.4 sat on the stability limit, and D falls at ss_hot, load 1.3, to give a ratio
       of 0.81 between successive errors.
     - serious
     - N_CAL = 256 clocks with C_CAL = 80 pF gives K of about 0.5 at tt. C_O = 40 pF
       narrows the spread of D.
     - ``loop`` bench (row ``loop_stability``) at every corner, loads 0.7 and 1.3.
     - Met, 0.11 to 0.69; the worst is ss_hot, load 1.3.
   * - R6
     - Without C_O the ramp-end noise reaches about 125 uV at ff_cold, load 0.7.
     - serious
     - C_O on RAMP (ws_cout), now 40 pF, and C_CAL now 80 pF; the noise bench counts the
       ramp, reset and C_CAL terms through the loop with the K and D of its corner.
     - ``noise`` bench (row ``noise``) at every corner, loads 0.7 and 1.3, an estimate from
       .noise.
     - Met after S2: 49 to 77 uV, worst at ff_cold, load 0.7.
   * - R7
     - There was no acq input, and a long first calibration phase after a warm reset
       throws a locked loop far off.
     - serious
     - Input acq: acq = 0 keeps the lock; acq = 1 runs six acquisition phases of 5632 to
       304 clocks (C_CAL is 80 pF), each at most 1.8 times shorter than the one before.
     - ``tb/ws_ctrl_tb.sv``: warm reset with acq = 0, power-on with acq = 1.
     - Passes. The reset test reads 0 unknown outputs with acq at 0 and 1, and ``acquire``
       locks from a discharged C_CAL in 6 to 7 phases on the transistors.
   * - R8
     - The OTA input pair on RAMP bends the ramp by 0.5 to 0.8 mV near VTGT.
     - serious
     - S_SMP connects the OTA input to RAMP only in hold and calibration.
     - ``inl`` bench (row ``inl``) at every corner, loads 0.7 and 1.3.
     - Met with S_SMP in place, 0.09 to 0.23 mV. The comparison without S_SMP was not run.
   * - R9
     - Settling to 0.1 LSB in 256 clocks needs tau <= 134 ns, not 150 ns.
     - minor
     - tau <= 130 ns: S_RST has 0.81 kOhm at ss_cold, 40 ns on 49 pF.
     - ``calib`` prints top_error_mv, read at the end of the reset; ws_switch's own row
       ``reset_settling`` (117 pF from 0.4 V).
     - ``reset_settling`` reads 5.1 uV at ss_cold against 24.4 uV. Since the sink
       runs through the reset (V8), top_error_mv reads -4.3 to -2.5 mV, the sink current
       through S_RST, a span shift that the code-span rows include.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - Q1
     - acq is tied to the power-on reset and falls as rst_n rises. A sequencer that reads
       it after reset sees 0 and runs only the short phases, 30 to 38 of them to lock.
     - serious
     - ws_ctrl samples acq on every clock, in reset too, and the sequencer looks back four
       clocks when it leaves reset. The clock must run for four cycles with rst_n low.
     - ``tb/ws_ctrl_tb.sv``: acq falls with rst_n, and the six acquisition phases must
       follow.
     - Passes.
   * - Q2
     - C_L is a linear capacitor. If half of it is comparator gates whose capacitance moves
       by 10% over the ramp, the bow reaches about 1.8 mV.
     - serious
     - The comparator share of C_L is to be built from ws_comp input stages or their
       simulated C(V). ws_comp's input capacitance moves from 8.6 to 29 fF over 0.4 to
       1.4 V at tt, so a bank of them would matter.
     - ``inl`` bench with that load.
     - Built (S4): every frame bench builds the bank from its own ws_comp columns. ``inl``
       reads 0.09 to 0.23 mV and ``inl_bright`` 0.10 to 0.23 mV.

Review of the first cut
-----------------------

The landed first cut was read as a design review reads it, with ``.ci/run`` on a clean clone
and runs at conditions that CI did not cover, among them ff at 1.98 V and 85 C. Results are
from the full run of ``signoff/whiteslope.toml`` on the schematic at commit d59f086 unless
the entry says otherwise; the CI run of 6a79917, on the drawn core, reads noise 47 to 79 uV,
a window margin of 0.140 V and acquisition in 5 to 8 phases.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - S1
     - At ff, 1.98 V, 85 C the locked VCTRL (0.95 V at load 0.7) sat above the lvt OTA's
       52 dB range (0.31 to 0.70 V), and the ramp end settled 60 mV low at load 0.7 and
       20 mV low at load 1.3.
     - serious
     - The OTA pair is a standard-threshold pfet_01v8 with its well on TAIL, which lifts
       the ceiling to 1.11 V at ff_hot; a wider NMOS load stack keeps the floor at 0.19 V
       at ss_cold; R_S is shortened to L=14. The lock gains ff_hot as a fifth corner.
     - Every locked row at ff_hot; ``window`` (row ``vctrl_window``) at five corners and
       loads 0.7 and 1.3.
     - Met. ``vctrl_window`` reads 0.14 V at worst (ss_cold, load 1.3, and ff_hot, load
       0.7); ``bottom_error`` reads -0.54 mV at ff_hot, load 0.7.
   * - S2
     - Ramp-end noise missed at ff_cold (116 uV) and at ff, 1.98 V, 85 C (119 uV), where
       K is high or the OTA works at its range edge. K spanned 0.31 to 0.87.
     - serious
     - C_O 80 pF and C_CAL 280 pF as stacked capm and cap2m arrays, OTA tail 4 uA. A tail
       part that follows I_R narrowed the K spread from 2.9 to 2.2 in a trial and was not
       kept (a port on ws_sink and ws_ota for about 5% of noise).
     - ``noise`` at five corners, loads 0.7 and 1.3 (estimate from .noise); ``loop`` for K.
     - Met: 49 to 77 uV, worst at ff_cold, load 0.7, an estimate from .noise. The loop
       ratio spans 0.11 to 0.69.
   * - S3
     - CI took 39 minutes on 8 cores; the top bench alone took 30 minutes of one core and
       3.2 GB a corner, and a window run about 5 minutes.
     - serious
     - The top bench makes its 180 MHz clock inside the co-simulation wrapper, runs the two
       frames it reads and saves only the nodes it reads; the window bench sweeps an OTA
       copy in a deck of its own; the configurations run side by side.
     - ``.ci/run`` wall time on a clean clone, and the budget table in ``doc/ci-budget.md``.
     - ``.ci/run`` took 27.3 minutes on a clean clone of 6a79917, with the drawn core, the
       bank load and the fifth corner; the top bench takes 75 s a corner and a window run
       30 s (``doc/ci-budget.md``).
   * - S4
     - The bank load is one linear capacitor, while ws_comp's RAMP-side capacitance moves
       from 8.6 to 29 fF over the ramp and about 40 fF near its trip; with half of C_L as
       such inputs the bow is of the order of 10 mV, and the slope depends on the image.
     - serious
     - ws_comp takes both inputs through native source followers (nfet_03v3_nvt), so
       RAMP sees one gate whose source follows it in either state. Every frame bench builds
       the comparator share of the bank (258 columns) from the C(V) of its own two columns
       in the same run, the wire share linear.
     - Rows ``comp_input_flatness``, ``comp_image_charge``, ``inl_bright`` and
       ``bank_dark_shift`` (half-bright frame, at most 0.5 LSB); ``inl`` and ``top`` on the
       bank load.
     - Met. The old comparator on this load read 6.2 mV of INL in a dark frame and moved
       the dark columns by -5.2 and -9.3 LSB in a half-bright frame (tt, load 0.7); the new
       one reads 1.20 to 1.33 fF in both states and a shift of 0 LSB.
   * - S5
     - Acquisition from a discharged C_CAL was shown on no transistors.
     - serious
     - ``acquire`` bench: ws_ctrl runs in Icarus after a power-on with acq high, and its
       phase edges drive the core from VCTRL = VDDA through the seven acquisition phases
       and five normal ones. The fixed 4 uA tail is kept, so the OTA needs no start-up.
     - Rows ``acquisition`` (last ramp end within 8 mV) and ``acquisition_phases`` (at most
       16) at five corners and loads 0.7 and 1.3.
     - Met: the ramp end enters 8 mV after 6 to 8 phases and ends within -0.87 to -0.01 mV.

Review of the resized core
--------------------------

The changes for S1, S2, S3 and S5 (new OTA pair and load, shorter R_S, stacked C_O and C_CAL,
seven acquisition phases, the top bench's clock, the acquisition bench) were read against the
specification by a reviewer with no part in them, on the schematic, before the OTA and the
V-to-I branch were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - T1
     - ``top`` and ``calib`` started at the lock that the open-loop search finds, so a loop
       of the wrong sign passed them: with the OTA inputs swapped, ``top`` read 0.046 mV at
       tt and ``calib`` -1.71 mV at tt, load 1.0.
     - serious
     - Both start 5 mV of ramp end off lock; ``calib`` reads after five phases, ``top``
       after two and three. A start from power-on in ``top`` locked but lost its codes to
       time reversals of the Icarus shim (``doc/notes/top-bench-power-on.md``).
     - Faults ``ota_inputs_swapped_top`` (row ``function_typical``) and
       ``ota_inputs_swapped_calib`` (row ``bottom_error``).
     - Both caught in the full run; the healthy rows stay within 1.5 mV.
   * - T2
     - During the first acquisition phase at ff, OTA_OUT sits at VCTRL = VDDA while the
       pair's well is on TAIL, about 1.4 V: the drain-to-well junction of the output-side
       drain segment is forward biased by up to 0.5 V for about 10 us. In silicon that
       junction is the emitter of a vertical PNP, which BSIM does not model.
     - minor
     - None yet. A well on VDDA for the drain segments removes the bias but collapses the
       gain at ff_hot (peak 53.6 dB, range 0.28 to 0.80 V, OTA block run), so it was not
       kept. The PNP takes the current to the substrate, which pulls VCTRL down, the way
       acquisition moves it. A start from VPARK in the first reset, or a clamp on
       OTA_OUT, would remove it and needs a change of ws_switch and its review.
     - ``acquire`` at ff_hot and ff_cold.
     - Open: acquisition locks in 6 to 8 phases on the schematic, which models the junction
       as a diode to TAIL only.
   * - T3
     - The ``acquire`` bench read only 11 phases against a row that allows 16, and the
       schedule moved VCTRL 0.63 V in its first phase at ss_cold (3.1 uA into 313 pF), short
       of the plan's 0.7 V, and less with 3 sigma of tail mismatch.
     - minor
     - The bench reads 17 frames. The acquisition phases are 1.17 times longer (13200 down
       to 389 clocks), and C_CAL is 260 pF.
     - ``acquisition`` and ``acquisition_phases`` at five corners, loads 0.7 and 1.3.
     - Met: 5 to 8 phases on the full run.
   * - T4
     - The README described the first cut (six acquisition phases from 5632 clocks,
       C_CAL 80 pF, four corners, noise not met).
     - minor
     - Rewritten from the full run.
     - Reading the README against ``spec/table.md`` of the run.
     - Done.

Park follower
-------------

The park node of S_PARK moved from the replica branch of ws_bias to a follower of VCTRL, a
new block. Figures are from ``signoff sim`` runs of the change, one bench and corner a run,
with ws_park and ws_bias from their schematics and the core from its extraction. A reviewer
with no part in the change then worked its range, start-up, stability, mismatch, kickback on
VCTRL, noise and power through concrete cases, and found U2 to U4; no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - U1
     - The OTA output node holds 250 to 300 fF of drain segments, parked at VPARK, a
       replica that sits near the lock but not at VCTRL. With VCTRL preset 0.3 V away,
       closing S_CAL moved 70 to 139 fC onto C_CAL against 4 fC.
     - serious
     - ws_park, a five-transistor follower of VCTRL at 1 uA (pfet_01v8_lvt pair with its
       well on TAIL, nfet_01v8 load under W=200 L=1 drain segments), drives the park node.
       The ws_bias branch stays for the benches that read it.
     - ``charge`` (row ``charge_per_phase``), ``park`` (rows ``park_offset`` and
       ``park_phase_margin``) at five corners.
     - ``charge_per_phase`` reads 0.15 to 0.20 fC, the follower's offset is at most 2.1 mV
       and its phase margin at least 59 deg (CI run of commit 4ac3e0b).
   * - U2
     - ``park_offset`` and ``charge_per_phase`` are judged at nominal only. With the pair's,
       the load's and the OTA's mismatch, VPARK - VCTRL reaches 6.2 to 6.4 mV at 3 sigma,
       against the 3 mV of ``park_offset``.
     - minor
     - The charge, which the offset serves, tracks it at 0.11 to 0.18 fC/mV, about 1 fC at
       3 sigma. A mismatch row on the charge bench holds it to 4 fC; the design note gives
       the offset budget.
     - ``charge`` with 10 samples at ss_cold and ff_hot (row
       ``charge_per_phase_mismatch``).
     - 0.39 fC at mean + 3 sigma (CI run of commit 4ac3e0b).
   * - U3
     - The datasheet and README still described the replica park and its 70 to 139 fC.
     - minor
     - Both rewritten from the next full run.
     - Reading.
     - Fixed.
   * - U4
     - The model's C_CAL node table left out ws_park's 2.6 pF gate, and VCTRL had no wire
       estimate while an undrawn block sits on it. Neither moves a row (1% of C_CAL).
     - minor
     - ``benches/model_current.sp`` holds ws_park; ws_rampgen and that bench put 50 fF on
       VCTRL until every block on it was drawn and extracted.
     - ``model``, ``match`` and ``logic``.
     - cal_phases 7 to 8, model against transistors 0.008 to 0.080 mV, logic bench 0
       failures (CI run of commit 4ac3e0b).

Review of the third landing
---------------------------

The landing with the model, the logic, the flow and the datasheet was read as a design review
reads it (netlists, layout scripts, benches, model and pending list), with ``.ci/run`` on a
clean clone, runs at conditions that CI does not cover, a VDDA step run and a step-response run
of the model on the tables of a CI run. The plan ahead was then reviewed by one reviewer,
whose finding on the sink is W5. Results are from the CI run of commit ce8186f on a clean
clone unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at this commit
   * - V1
     - The model's OTA has no dynamics, so its K is too high. After a +20 mV target step on
       the tables of a CI run the model's ratio 1 - K reads -0.255 at ff_cold, load 0.7,
       0.535 at ss_hot, load 1.3 and 0.184 at tt, load 0.7, where the loop bench reads
       0.094, 0.677 and 0.417.
     - serious
     - The OTA's output current as a first-order lag, or its charge per phase against the
       error, from a transient block run at each corner.
     - Row ``model_loop_ratio`` (``match`` bench: the model's ratio after a +20 mV step
       against the loop bench's step on transistors of the same corner, loads 0.7 and 1.3,
       within 0.05) at five corners.
     - Fixed. The OTA current is a share f that follows the input and a remainder that lags
       with time constant tau, both fitted at each corner to a 20 mV step of the extracted
       OTA (f 0.34 to 0.37, tau 0.68 to 0.86 us), with the lag running through the hold. The
       model's ratio is within 0.017 of the transistors' at every corner and load (-0.0167 at
       ff_hot), against 0.14 to 0.33 before (doc/notes/model-loop-dynamics.md).
   * - V2
     - ``model_match`` compares only the lock point, where the integrated OTA current and
       the switch charge cancel whatever the current and capacitance tables hold. A 10%
       error in the current table moves the figure by about 0.05 mV (estimate).
     - serious
     - Rows that hold the model against the transistors where its tables matter: the loop
       ratio, the locked VCTRL, the acquisition record and the open-loop table check.
     - Rows ``model_locked_vctrl`` (within 5 mV), ``model_acquisition`` (within one
       phase) and ``model_loop_ratio`` on the ``match`` bench, and ``model_table_check`` (at
       most 2 mV) on the ``model`` bench, at five corners. Planted fault
       ``model_current_scale`` (the current table at 0.9 of its block run), aimed at
       ``model_table_check``.
     - Fixed. Locked VCTRL 0.13 to 0.24 mV off the transistors', acquisition phases equal or
       one apart (the row with least room), table check 0.42 to 1.05 mV. The planted fault is
       caught at every corner, while at tt, in a patched copy, ``model_match`` read 0.008 mV
       and ``model_locked_vctrl`` -21.7 mV.
   * - V3
     - The datasheet said that supply ripple within a frame stays out of the ramp current,
       and no bench drove VDDA with anything but DC. The V-to-I device takes a VDDA step on
       its V_SD whole: 0.135 mV of ramp end for a 10 mV step after calibration (review run,
       ff_cold and ss_hot).
     - serious until shown
     - A supply bench: from the searched lock, VDDA steps by 10 mV of either sign in the
       reset phase with VCTRL held on C_CAL, and the next ramp end is read against the same
       run without the step. No circuit change was needed.
     - ``supply`` (row ``supply_step``, at most 0.25 mV) at five corners, loads 0.7 and
       1.3, on the extracted IP.
     - Met at five corners on the extracted IP: -0.127 to 0.135 mV over both signs and loads,
       the largest at ff_cold, load 0.7.
   * - V4
     - ``calib`` and ``top`` started 5 mV off lock and read after five and three phases. At
       ss_hot, load 1.3 (ratio 0.68) that left 0.73 and 1.57 mV of the start in the figures,
       most of the worst ``bottom_error`` and ``function_corners`` readings.
     - minor
     - ``calib`` starts 1.2 mV off lock and reads after four phases, a frame less than
       before, which leaves about 0.26 mV of the start at the smallest loop gain, while a
       loop of the wrong sign still grows to about 16 mV at ff_cold. ``top`` starts 3 mV
       off. After three phases no start does both, since the ratio of a wrong-sign loop's
       growth at ff_cold to a healthy loop's residual at ss_hot is (1.91 / 0.68)^3 = 22,
       short of the 27 that 8 mV against 0.3 mV needs. 3 mV keeps the wrong sign past 8 mV
       at tt (about 11 mV) and leaves about 0.9 mV at ss_hot.
     - Faults ``ota_inputs_swapped_calib`` (row ``bottom_error``) and
       ``ota_inputs_swapped_top`` (row ``function_typical``) in the faults check.
     - Met in ``calib``: ``bottom_error`` reads 0.30 mV at ss_hot, load 1.3, and
       ``ota_inputs_swapped_calib`` is caught. Not met in ``top``, for the reason above:
       ``function_corners`` reads 0.95 mV at ss_hot, about 0.9 mV of it the start,
       and ``ota_inputs_swapped_top`` is caught.
   * - V5
     - ws_bias burned 4.4 uA in a VPARK replica that drove nothing since the park follower.
     - minor
     - Removed before ws_bias was drawn. The OTA table bench holds OUT at a ws_park copy at the
       tables' lock VCTRL; the sink bench reads VPARK from ws_park.
     - Row ``power``.
     - Met: ``power`` read 0.105 mW at tt without the replica (CI run of commit 0c76b51),
       against 0.115 mW with it, and reads 0.110 mW with the sink's 2 uA booster.
   * - V6
     - The interface was not stated: the phases entered ws_switch at "0 or VDDA", the
       comparator outputs left at VDDA levels, and the flow's constraints budgeted 2 ns for a
       level shifter that did not exist.
     - minor
     - ws_ctrl runs on the digital supply, which may differ from VDDA by up to 0.18 V. The
       phases drive ws_switch's own input inverters on VDDA, which need no level shifter;
       the datasheet states the domains and the constraints name the inverters.
     - ``phase_levels`` (rows ``phase_input_current``, at most 5 uA, and ``phase_drive``,
       every switch driven to within 10 mV of its rail) at five corners, with the phases high
       0.18 V below and above VDDA.
     - Met at five corners: at most 1.26 uA, and every switch driven to within
       0.8 mV of its rail. The four crossings read the same (``doc/crossings.md``).
   * - V7
     - The loop ratio at ss_hot, load 1.3 is 0.68 against 0.75 at nominal; 3 sigma of the
       OTA's gm mismatch (6.2%) gives about 0.74, and 2% low IBIAS crosses the limit.
     - serious
     - A loop-stability row with the mismatch run; narrow K's spread if it misses.
     - Rows ``loop_stability_mismatch_least_gain`` (ss_hot, load 1.3) and
       ``loop_stability_mismatch_most_gain`` (ff_cold, load 0.7): the loop bench with 10
       fixed-seed mismatch samples, mean +- 3 sigma within -0.5 to 0.75.
     - Met, with no circuit change: 0.626 to 0.747 at ss_hot, load 1.3, and -0.096 to 0.318
       at ff_cold, load 0.7. The upper bound has 0.003 to spare. In a copy with IBIAS 1%
       low the same run read 0.751 (doc/notes/loop-ratio-mismatch.md), so a tail share that
       follows temperature is still the next lever if IBIAS is allowed to drift.
   * - V8
     - The ramp started with a 0.4 mV step up as PHI_RAMP coupled into RAMP and then ran up
       to 40% fast for about 100 clocks while VCG charged; the model's DNL read 0.34 to 0.73
       LSB over all codes.
     - minor
     - With the regulated sink of W5 the sink runs from the start of reset, its current
       through S_RST (2.5 to 4.3 mV below VTOP, a span shift under 0.5%), so the ramp falls
       at full slope as soon as S_RST opens; counting starts four clocks later.
     - ``inl`` (row ``start_dnl``: DNL of the first 512 codes of a locked transistor ramp,
       read at every counting clock, within 0.5 LSB) at five corners, loads 0.7 and 1.3; the
       model's ``dnl`` stretch row.
     - Met: ``start_dnl`` reads 0.0039 to 0.0044 LSB at five corners and both loads, and the
       model's DNL over all codes 0.036 to 0.052 LSB, so the stretch row is met too.
   * - W5
     - A gain-boosted sink conflicted with the VCG switch: left to the switch the booster
       moves VCG by only 10 to 20 mV, and grounded between ramps a 1 to 2 uA booster needs
       160 to 490 clocks to slew VCG back; an NMOS-gate booster puts the knee near 0.65 V.
     - serious
     - No VCG switch. The output cascode is regulated by a PMOS-input booster (pfet_01v8 pair
       with its well on its own 2 uA tail, NMOS mirror load) whose reference is the input
       units' own drain, so no replica in ws_bias is needed and the output unit's V_DS
       tracks the input units'. The sink runs without a break, and ws_switch steers it onto
       RAMP (S_SINK) or into VDDA (S_DUMP). ws_sink is redrawn with the booster above the
       unchanged 4:1 common centroid.
     - ``sink`` (rows ``sink_output_resistance`` and ``sink_headroom``) at five corners and
       both loads; ``booster`` (rows ``booster_phase_margin`` at I_R of 1 and 5.2 uA, and
       ``booster_start`` from VCG at VSSA) at five corners; ``noise``.
     - Met: ``sink_output_resistance`` reads 3.6 to 26 GOhm, least at ss_hot, load 1.3,
       against 0.049 GOhm before; ``sink_headroom`` 0.205 to 0.267 V; the booster's phase
       margin 66.8 to 67.5 deg and its start 282 to 328 clocks; ``noise`` 49 to 77 uV.
   * - W1
     - The ramp core cannot idle at a few uW: ws_vi pushes 16.7 to 18.8 uA through the sink's
       input diode, and switching ws_vi or VBC off would leave 33 to 50 pF on IIN and 12 to
       18 pF on VBC to recharge in 1.5 to 3 us, longer than the 1.42 us reset.
     - serious
     - An enable input to ws_ctrl. After the frame it idles with S_RST closed, the sink
       dumped, S_CAL open and S_PARK holding OTA_OUT on VCTRL. PHI_IDLE turns off the
       OTA's tail (a transmission gate and a pull-up in ws_idle, outside ws_ota) and the
       columns' supply (a 16-finger PMOS header). ws_vi, the sink's mirror, the bias and the
       park stay on. A 256-clock wake phase precedes the first reset.
     - ``idle`` bench (rows ``idle_first_end`` and ``idle_recovery_phases`` at ff_hot and
       ss_hot, loads 0.7 and 1.3, ``idle_bias_return`` at ss_cold and ff_hot,
       ``idle_power`` at tt); ws_idle's own configuration (``header_drop``, ``idle_wake``);
       logic bench idle cases; planted fault ``idle_no_wake``.
     - Met. After 10 ms of idle the first ramp end is 0.08 to 0.26 mV off the target, already
       within 1 mV of the lock (0 phases), the bias lines are back within 0.18 mV, and idle
       power is 55.3 uW at tt against 109 uW running. VCTRL moves by 0.02 to 0.04 mV over
       the 10 ms. The fault is caught by the logic bench.
   * - W4
     - CI could not carry what was planned: the model and match benches each made the same
       block tables at every corner, and the planted bias fault reran the model bench
       serially at five corners.
     - serious
     - The OTA table comes from transient sweeps (13 s against 42 s) and the current table's
       sweep is halved. The locked rows name both the model and the match bench, so each
       still makes the tables. The transistor runs of V2 sit in match, so that the model
       bench, which both model faults rerun at every corner, stays short.
     - Wall and CPU time of ``.ci/run`` on a clean clone (doc/ci-budget.md).
     - In part. With the transistor runs in match the faults check took 1128 s against
       2135 s, and the clean clone of 79f9f13 took 53.1 minutes and 275 CPU-minutes, on a
       machine that also ran other simulations. That is inside the 120-minute stop and over
       the specification's aim of 30 minutes; the tables are still made twice a corner.
