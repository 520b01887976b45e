Design review
=============

The OTA is a fully differential inverter amplifier on SKY130 that drives
1 pF per side. A common-mode rejection stage (CMRS) built from unit inverters
feeds a cascoded gain stage and an inverter driver. Miller capacitors across
the driver set the bandwidth, and an output CMFB loop corrects at the
gain-stage output. A constant-gm bias holds gm * R = 1 on a replica inverter
by feedback, as in the tutorial "Inverter-based OTA design techniques",
section "Constant gm Biasing". The bias powers every stage through its own
pass device and puts out VCM as the replica trip point, so the input gm stays
near its target over process, supply and temperature.

The findings below come from a review of the plan that worked cases with short
ngspice runs on the combined SKY130 library. We have not re-run those cases
yet. The plan now carries every fix, and no limit of the specification was
changed. Where a covering test does not exist yet, the table names the row of
the pending list that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With shunt compensation at the gain-stage output the driver has gain
       (gm/gds of 8 at ff and 16 at ss cold), so its output pole is
       gds/(2 pi 1.1 pF) at 11 to 20 MHz rather than gm/CL. An ideal 180 uS
       stage into 0.4 pF followed by a 9-unit driver into 1 pF crosses at
       110 to 114 MHz with 10 to 15 degrees at tt, ss_cold and ff_hot, which
       puts the predicted 70 MHz 38% off.
     - Serious
     - We compensate with Miller capacitors across the driver, each a MIM Cc
       in series with a res_high_po nulling resistor, sized from the
       worst-corner A_cmrs * gm_gain. The tool predicts
       GBW = A_cmrs gm_gain / (2 pi Cc) and uses the two-pole p2.
     - The ac and loop benches at all seven corners, under ``ota:spec:gbw``,
       ``ota:spec:phase_margin`` and ``ota:spec:gbw_prediction``. In
       ``make test`` (the CI run of 638f775), ``test_two_pole_hand_case`` runs the tool's two-stage
       model on the hand case and gets 110.6 MHz and 10.3 degrees, which a
       closed-form solve matches. ``test_driver_against_tool`` holds the
       driver's gain and output pole into 1 pF against an ac run at tt and
       ff_hot (within 0.01 dB and 7%), and ``test_miller_loop_against_tool``
       holds the crossover and phase margin of gain stage and driver with Cc
       and Rz against an ac run at tt and at the corners of least predicted
       GBW and margin (within 7.3% and 0.4 degrees). The figures are in the OTA
       sizing note, section "Held against ngspice".
   * - 2
     - The tables were indexed by length only, but the models are binned in
       width, and nfet current per micron at L = 0.15 um steps by 59% between
       W = 5 and 7 um. A table at one width mispredicts a 10/20 inverter made
       of 1/2 units by 33 to 40 mV in trip point and 12 to 34% in gm at tt,
       ss cold and ff hot.
     - Serious
     - Finger width becomes a table axis over a fixed set of widths away from
       the bin edges. The solver scales by finger count, and the tool and the
       layout refuse any other width.
     - The layout primitives, the table look-up and the inverter solver
       refuse any finger width that is not tabulated, and the unit tests
       cover them. The tables check ID per micron of every finger width
       against ngspice. The inverter proof holds 756 inverters of every
       finger width against ngspice .op at tt, ss and ff, with 10/20 um
       built from 10, 2 and 0.75 um fingers. The ``width_axis_dropped``
       fault must fail both.
   * - 3
     - No row sampled mismatch in the gm * R = 1 loop. With 40 samples at tt
       and dV = 30 mV, sigma(VMB) is 15.9 mV and sigma(gm) is 14.8%, 9 samples
       land outside +/-20% and two take GBW below 40 MHz. Every 1 mV of
       amplifier offset costs 3.3% of gm.
     - Serious
     - Replicas P and Q have at least 9 units each, interdigitated in a
       common-centroid array, and dV is 60 mV with the secant correction. The
       error amplifier must reach an offset sigma of at most 0.5 mV and a gain
       of at least 60 dB, and the tool predicts sigma(gm). The lock adds the
       gm_spread_mc and gbw_mc rows.
     - The gm bench with 40 fixed-seed samples at tt judges
       ``gm_spread_mc`` on the bias schematic (item
       ``gm_spread_mc/schematic``), and ``bias.gm_sigma`` predicts sigma(gm)
       from the mismatch table, both in the cell note of cgm_bias. The
       replicas are 9 units each, dV is 60 mV at tt from a source that
       tracks the unit current, and the error amplifier is sized to
       0.49 mV. The common-centroid array waits for the layout under
       ``cesia:layout:cgm_bias``, and ``gbw_mc`` under ``ota:spec:gbw_mc``.
   * - 4
     - A cascoded gain stage copied from the unit cannot balance. DIBL leaves
       30 mV for the NMOS cascode on the 0.79 V ff_hot rail, the best gain
       chain is 9.5 + 27.0 + 18.1 = 54.6 dB before CMFB loading, and a CMFB
       device carrying a third of the current costs 5.5 dB more. At ss_cold no
       bias point balances within 5%, and a pass device in triode leaves the
       stage 19% short of its ratio current.
     - Serious
     - The tool sizes the gain-stage devices at their own drain-source
       voltages with longer cascodes and sizes each pass device from the
       solved stage current. The CMFB injection stays cascoded and below 5% of
       the stage current, and the gds in the tables gives a gain budget per
       corner.
     - gain_db of the ac bench at ff_hot and ff_cold under
       ``ota:spec:dc_gain``, with the op bench printing each rail under
       ``ota:spec:total_current``. In ``make test`` (the CI run of 638f775),
       ``test_gain_stage_against_tool`` holds the tool's rail, cascode gates,
       main NMOS current, imbalance and gain against .op and ac runs of the
       gain stage at ff, 125 C and ss, -40 C on the bias's solved VPG and VCM
       (within 15 mV, 0.1%, 1.7 points and 1.2 dB). The stage still does not
       balance within 5%: the tool gives -11.9% at ss_cold and +11.6% at
       ff_hot, ngspice -12.0% and +13.3%. The output CMFB now drives the
       gain stage's pass gate and takes the imbalance with the range the
       plan asks for at every corner but ss, -40 C, where
       ``test_cmfb_range_at_every_corner`` is a listed miss under
       ``cesia:ota_sizing:cmfb_range`` (output CMFB note).
   * - 5
     - The input_nmos_halved fault does not fail gbw. Halving the NMOS brings
       the input gm to 70.5% at every corner, so 70 MHz drops to 49 MHz and
       still passes. A patch on the schematic is undone by annotate, so LVS
       fails on size and gbw is never judged.
     - Serious
     - The fault is planted in the sizing record and the build redraws
       schematic and layout from it. A second entry, input_nmos_halved_gm,
       must fail the gm_spread row at about -29%. If the gbw entry is not
       caught it stays a listed miss, and GBW is not trimmed to catch it.
     - Signoff runs both fault entries. They wait under
       ``cesia:fault:input_nmos_halved`` and
       ``cesia:fault:input_nmos_halved_gm``.
   * - 6
     - The CMRS output pole sits near 225 MHz (176 fF against 0.25 mS per side
       at tt, within 2% at the other corners) and costs 17 degrees at a
       70 MHz GBW.
     - Moderate
     - GBW is targeted at about 50 MHz at tt. The tool counts the pole in the
       phase-margin budget and prints it.
     - The loop bench at every corner, under ``ota:spec:phase_margin``. The
       tool test of the CMRS alone against an ac run waits under
       ``cesia:ota_sizing``.
   * - 7
     - The plan put VCM at 0.55 to 0.75 V and the ff_hot rail at 1.1 V, but
       the loop settles at VCM 0.46 to 0.67 V and rails of 0.77 to 1.50 V. An
       NMOS-input amplifier at VCM = 0.46 V leaves its tail 50 to 60 mV at
       125 C.
     - Moderate
     - The ranges are corrected, and amplifiers at VCM use PMOS inputs at
       L = 0.15 um. The tool checks every tail and cascode VDS against 4 UT at
       every corner.
     - The tool refuses a tail or pass \|VDS\| under 4 UT at every condition
       it solves, tested just either side of the limit in
       ``tests/test_bias.py``. The bias_op bench prints VCM, the rails and
       the tail and pass \|VDS\| in UT, held by the project rows
       ``bias_tail_headroom`` and ``bias_pass_headroom`` at all seven
       corners on the bias schematic. The gain-stage cascodes wait under
       ``cesia:ota_sizing`` and the crossing study under
       ``cesia:crossings``.
   * - 8
     - Start-up released on a VMB threshold. At ss, -40 C the replicas carry
       0.2% of their final current at 1.0 V and about 4e-7 of it at 0.5 V, so
       a 0.5 V detector lets a dead loop go, while the 1.14 V that ss cold
       needs lies above the 0.80 V ff_hot rail and fires in normal operation.
       An amplifier biased from the loop would slew at 0.07 V/ms.
     - Serious
     - Start-up compares a mirror of the pass current with an EN-switched
       res_high_po reference branch, which also biases the error amplifier and
       the dV source. The tool states the release current and the idle margin
       at ff_hot.
     - The bias compares a mirror of its pass current with the reference
       branch, and the tool states the release current and the idle margin
       at every corner. The bias_op bench shows the detector idle at all
       seven corners (row ``bias_startup_idle``). The start-up pushes
       current into VQO and into the amplifier's first stage rather than
       pulling VPG low, because with the Miller-compensated amplifier the
       pull on VPG started a relaxation oscillation in transient runs. The
       benches bias_wake, bias_rewake (EN low for 50 ns) and bias_ramp run
       at all seven corners and bias_held (the loop held at zero current at
       full supply) at ss_cold, with the rows ``bias_wake``,
       ``bias_rewake``, ``bias_ramp`` and ``bias_held``, on the bias
       schematic (cell note of cgm_bias). In the CI run of 7fa6ddc the
       wake took at most 0.541 us, the rewake 0.383 us, the ramp 0.363 us
       after its end and the held start 0.283 us, and the tool placed the
       release at ff_hot at 24.2 uA against 136.1 uA (idle margin 5.6).
       The fault ``startup_removed`` is not caught: the loop starts
       without the start-up, as the cell note explains, and the fault is a
       listed miss; ``startup_removed_wake`` is caught by bias_wake. The
       block's own wake, rewake and ramp wait under
       ``ota:spec:wake_time``, ``ota:spec:rewake_time`` and
       ``ota:spec:supply_ramp_start``.
   * - 9
     - Settling was judged against a final value that can be zero. With the
       ramp bench inputs at VCM the final differential output is the offset,
       and 1% of it is below what ngspice resolves on a 0.6 V node, so
       settled_us follows the time step.
     - Moderate
     - Settling uses absolute bands of 2 mV differential (1% of a 200 mV step)
       and 1% of VCM in common mode. The ramp bench carries the same 200 mV
       input, and transients run at reltol = 1e-4.
     - The settle code (``cesia.settle``) measures against absolute bands
       and is tested on synthetic waveforms in ``tests/test_settle.py``: a
       final value of zero, a waveform that re-enters the band, one that
       ends in the wrong state, one that never settles and time steps that
       are not uniform. ``tests/test_bias_spice.py`` runs bias_wake at tt at
       the deck's time step and at half of it, and the two must agree
       within 2%. In the CI run of 7fa6ddc they gave 0.2549 us and
       0.2543 us (-0.24%). Only bias_wake is run at half its step; the
       other wake benches are not. The block's wake and ramp benches wait
       under ``ota:spec:wake_time`` and ``ota:spec:supply_ramp_start``.
   * - 10
     - The noise budget left out flicker noise and the gain stage. A .noise run
       on one unit inverter gives 19.9 nV/rtHz at 1 MHz at tt, 68% of it
       flicker, and the 60 uS gain stage behind a gain of 3 adds 45%.
       Differential noise comes to 21 to 26 nV/rtHz against 15, and offset
       sigma to 2.28 mV against 2.
     - Moderate
     - About 11 input units (1.4 mS per side) and 2.6 gain-stage units with
       A_cmrs = 3 give about 14.4 nV/rtHz at ss_hot and 1.2 mV, with Cc near
       2.6 pF. If the targets are not met, both rows are recorded as unmet with
       their figures.
     - The noise bench at all corners and the offset bench with 40 samples,
       which judge the noise and offset_sigma stretch rows of the
       specification, wait under ``cesia:ota_sizing``. The tool test of noise
       against .noise on one unit inverter is ``test_noise_against_ngspice``
       in ``tests/test_inverter_ac.py``. It holds the drain current noise and
       the input-referred noise of the unit inverter at tt, 27 C and 1.2 V
       within 5% at 1 kHz and 1 MHz. It gave 22.6 nV/rtHz at 1 MHz on that
       rail, which is not the bias point of the review's 19.9 nV/rtHz, so
       the two are not compared.

Cases from a second review
--------------------------

A second review read the plan and the specification and found three more
cases, without simulating them. Each holds for the plan as written, by
reading. Each rule below goes into the part when it is built. So far the
settle code of case 2 and the bias of case 3 exist, and the last column says
how they hold the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Case
     - Rule for the part
     - Held by
   * - 1
     - The output CMFB may carry only 5% of the gain-stage current. With
       2.6 units (about 0.33 mS and 10 uA) that is 0.5 uA, which corrects
       1.6 mV of common-mode error at the stage input, about one sigma of its
       trip mismatch. Samples beyond that saturate the loop, and the output
       common mode then moves by hundreds of millivolts, which no mismatch row
       sees because gbw_mc is differential. 0.5 uA into 2.6 pF also slews at
       only 0.2 V/us.
     - The CMFB correction range is sized for the worst-corner 4-sigma
       common-mode imbalance and for wake-up slewing, its gds and noise are
       in the budgets, and output common mode is checked in every mismatch
       sample.
     - ``cesia:ota_sizing:cmfb_range``
   * - 2
     - The wake and ramp benches settle against the final value of their own
       run. A bias that hangs at low current after the supply ramp gives a
       low VCM and a weak loop, and a differential output of 150 mV can sit
       within 2 mV of its own final value and pass.
     - The settle measurement fails unless the end-of-run differential
       output is within 2 mV of the ideal 200 mV, and VCM and the bias rail
       agree with the healthy operating point of that corner.
     - The settle code takes the healthy value from an operating point
       with EN high that the deck prints, never from the end of the same
       transient, and a waveform that ends out of its band fails the
       bench. The bias's benches use it now (``tests/test_settle.py``
       holds a case that ends settled in the wrong state), and in the CI
       run of 7fa6ddc all four of them settled on their healthy points at
       every corner they run; the block's
       wait under ``ota:spec:wake_time``, ``ota:spec:rewake_time`` and
       ``ota:spec:supply_ramp_start``.
   * - 3
     - The VCM pin is replica P's own node and the loop's reference. Nine
       units give about 0.87 kOhm, so a 10 uA load pulls VCM down by about
       9 mV, Q then sees 51 mV instead of 60 mV of drive while R still
       carries 60 mV/R, and the loop raises gm by about 17%. No bench loads
       the pin.
     - VCM is buffered from replica P's node, or the pin table states its
       maximum DC current and capacitance and the gm, op, wake and ramp
       benches apply that load.
     - VCM is not buffered. The pin table of cgm_bias allows 1 uA of DC
       load and 2 pF, every bench of the bias applies both, and the tool
       carries both.

Findings of a third review
--------------------------

A third review read the revised plan with the project's notes after the bias,
the input pair, the gain stage and the driver were built, and ran short
ngspice decks on the committed schematics with stand-ins for the CMRS and the
output CMFB. The plan carries each fix. Findings 11, 12, 14 and 15 concern
parts that the next issues build, and the last column names the issue and the
test or run that will hold each one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 11
     - GBW at ff_hot with the CMRS and the CMFB joined. The CMRS's gain
       follows its devices' gm/gds (8.5 dB at ff_hot, 10.4 dB at ss_cold)
       rather than the assumed 9.5 dB, and with the CMFB on the pass gate
       the gain stage's current follows its NMOS. The committed Cc and Rz
       then cross at 39.5 MHz at ff_hot against the tool's 50.8 MHz.
     - The tool takes the CMRS's gain and pole and the gain stage's gm at
       its NMOS-set current at each corner, and sizes Cc at the case of
       least GBW.
     - The tool part is covered. The CMRS is sized by the tool, and the
       OTA's sizing takes its gain and pole at every corner.
       ``test_loop_crossover_against_ngspice`` in
       ``tests/test_cmrs_spice.py`` holds the tool's crossover of CMRS,
       gain stage and driver with the committed Cc and Rz, and the
       feedback's input on the outputs, against ac runs: 46.0 against
       44.9 MHz at ff_hot and 75.6 against 78.6 MHz at ss_cold. Its first
       run read 14.5% high at ff_hot, because the gain stage's model took
       the main devices' whole gm; it now counts what passes the cascode.
       ``tests/test_cmrs_spice.py`` also holds the CMRS's gain, pole,
       common-mode gain, loop margin and noise at four corners (CMRS
       note). With the CMFB on its pass gate the tool now holds the gain
       stage at its balanced gate, where its current follows its NMOS, at
       every corner, and ``test_gain_stage_against_tool`` in
       ``tests/test_ota_spice.py`` holds that point against .op runs with
       the same gate at ff_hot and ss_cold. The ac bench at every corner
       waits under ``ota:spec:gbw``.
   * - 12
     - No pair of Cc and Rz holds both ends of the corners. With the loop
       bench's load the committed sizes give 57.7 deg at ss_cold, and at
       the crossings GBW spreads 3.2x to 3.7x (30.4 MHz at ff, 125 C with
       high passives, 49.5 deg at ss, -40 C, 1.62 V with low passives).
     - Cc at the case of least GBW, Rz and the driver's gm at the case of
       greatest crossover, with the loop load in the model.
     - The tool part is covered. Cc is sized at the least-GBW case for
       48 MHz, and Rz starts on p2 at the greatest-crossover case and is
       moved for the largest least margin, with the loop load in the model
       (OTA sizing note). The tool gives 48.1 MHz and 61.4 deg at worst
       over the seven corners, and prints both crossings: 52.8 deg at
       ss, -40 C, 1.62 V with low passives and 37.6 MHz at ff, 125 C with
       high passives, under its targets. The driver was not grown, since
       25 units a side gained 0.6 deg with Rz on p2 at the greatest-crossover
       case. ``test_loop_crossover_against_ngspice`` and
       ``test_loop_margin_against_ngspice`` in ``tests/test_cmrs_spice.py``
       hold CMRS, gain stage and driver with the committed Cc and Rz and
       the feedback's input against ac runs: 103.8 against 103.5 MHz and
       61.4 against 56.8 deg at ss_cold, 87.3 against 92.6 MHz and 73.9
       against 69.1 deg at ff_cold. The tool's margin reads 4.6 deg high
       at ss_cold, so ngspice's 56.8 deg is 1.8 deg over the
       specification's 55. The crossing study waits
       under ``cesia:crossings``.
   * - 13
     - CI cannot fit in 60 minutes on two cores once the block is extracted
       finger by finger.
     - Group times printed, a projection with a per-finger netlist, benches
       that end at their limit plus a margin, faults at their showing
       corner, C-only parasitics, and a merged extraction through signoff's
       ``extracted`` key.
     - This issue: ``make test`` prints each group's time, every fault runs
       one bench at its showing corners, and ``python -m cesia.projection``
       measures a bias transient on a per-finger netlist (items 3 and 4
       below).
   * - 14
     - The bias alone is predicted to wake at ff_hot in 0.214 us against
       0.350 us (-39%), because the start-up takes hold again, and the wake
       budget had no phase for NBIAS.
     - The start-up stays released until EN falls, or the tool models its
       return, and NBIAS's charge becomes a phase of the wake prediction.
     - The bias part is covered. The start-up senses replica P's current
       and takes hold again only where that current falls under its
       threshold sink alone, a third of the two sinks it beats to let go,
       and in the bias's wake and rewake benches it lets go once at every
       corner. Its sources take VDD through a switch each. The tool's wake
       prediction lets the reference and first-stage phases overlap and
       settles only what the slew leaves. ``bias_wake_prediction`` holds
       on the schematic at the seven corners (-23.4% to +17.0% in signoff
       sim on the schematics, 2026-12-25), and
       ``test_wake_prediction_near_the_edge`` in
       ``tests/test_bias_spice.py`` holds it at ff, 125 C, 1.62 V with
       high passives and the extracted ``inv_pair`` (+6.7% in a run on the
       same day). The tests
       of ``cesia.wake``'s new parts are in ``tests/test_wake.py``.
       NBIAS's charge is a phase of the tool's OTA budget (0.195 us to
       0.326 us), and ``test_nbias_wake_against_tool`` holds it against a
       transient of the gain stage at tt and ff_hot (within 25%); at
       ss_cold it reads 33% high and is a listed miss. The block's wake
       prediction waits under ``ota:spec:wake_prediction``.
   * - 15
     - With the gain stage's pass gate on the CMFB amplifier, an EN low that
       only pulls VPG up lets 1.06 mA flow from VDD at ff_hot.
     - EN low pulls the pass gate to VDD through a PMOS switch and cuts the
       CMFB amplifier's bias.
     - Covered on the schematics. The ``cmfb`` cell's MOFF pulls VCF to
       VDD with EN low, VPG cuts its tails, and the gain stage and driver
       ground their rails and outputs through their own switches. The
       ``cmfb_off`` bench at ff_hot (row ``cmfb_off_current``, a stretch
       row of 25 nA) prints every rail, both pass gates and the supply
       current: 12.3 nA, with every rail within 0.1 uV of VSS (output
       CMFB note). The block's off bench comes with the top level.

The zero-current state
----------------------

The plan asks the tool for the loop's equilibria, with the loop broken at VPG,
and a loop-broken ngspice sweep at three corners. ``cesia.equilibria`` forces
VPG from VDD down to 0 V and returns the VPG that the amplifier drives, with
the start-up as sized and removed, at any corner, supply and VCM load
(``python -m cesia equilibria``). ``tests/test_equilibria.py`` holds the
crossing finder on drawn transfers and the broken loop against the tool's
closed-loop solve, and ``tests/test_equilibria_spice.py`` holds the tool
against ngspice at ss_cold, tt and ff_hot, with and without the start-up,
with 1 uA sunk, none and 1 uA sourced, and at 1.2 V and 0.9 V. With the
load sunk or absent the broken loop has only its operating point at DC, yet
in the joined cells on a slow supply ramp the bias without its start-up stays
near zero current, which ``startup_removed`` shows in ``ota_ramp_slow``.
With 1 uA sourced the loop rests at zero current at every corner, and the pin
table of ``cgm_bias`` allows a sunk load only. The bias cell's note gives the
runs and the listed misses of the comparison.

Repairs after the third review
------------------------------

The third review also measured the project itself at a0fa77c and found the
defects below. Each row says what was changed and which test or run holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 66

   * - No.
     - Defect
     - Repair and cover
   * - 1
     - ``benches/gm.sp`` printed ``vcm_v = 0.597 0.597[0]``, which no
       figure reads.
     - The bench prints ``vcm_v`` with ngspice's ``print`` as one number.
       ``cesia.figures`` fails, naming the bench and the line, on a
       name = value line whose value is a word, a vector or a quoted vector,
       on a name given twice and on a missing figure
       (``tests/test_figures.py``). The off bench, which had no post, now
       has one that reads its log through the same code. ``signoff`` itself
       judges a post line with a vector by its first number, so that case
       is the ``tool:`` row ``cesia:tool_vector_figure`` with what was run.
   * - 2
     - No test re-ran ``size ota`` against ``design/ota.toml``.
     - ``test_record_is_current`` in ``tests/test_ota.py`` sizes the OTA
       from the built tables and compares the record field by field and
       then byte for byte.
   * - 3
     - ``size ota`` took 121 s and 670 MB on one core.
     - Bisections are checked at the two ends of a guessed path and fall
       back to the full bisection, branch and point solutions are memoised,
       and the bias is solved once. The record is byte-identical, and
       ``test_gain_point_is_the_plain_bisection`` holds the new path to the
       plain bisection bit for bit at tt, ss_cold and ff_hot. The README
       gives the time.
   * - 4
     - CI time on two cores was not printed by group, and
       ``startup_removed`` took 887 s of the faults.
     - ``make test`` prints ``GROUP took N s`` for the tables, the unit
       tests, the proof, each signoff check and each fault
       (``cesia.timing``, ``tests/test_timing.py``). Every fault of a bench
       runs ``signoff sim`` on that bench alone at its showing corners.
       In the CI run of ab617c5 on two cores ``startup_removed`` took 6 s
       and ``startup_removed_wake`` 9 s, and ``.ci/run`` took 2142 s.
       ``python -m cesia.projection`` measures the wake bench on a
       per-finger netlist. The README gives the group times and the
       projection.
   * - 5
     - ``cesia/bias.py`` and ``cesia/wake.py`` imported each other.
     - The root finders live in ``cesia.numeric``; ``wake`` imports
       ``bias`` and ``bias`` does not import ``wake``.
   * - 6
     - gm at the resistor crossings (+21.4% at ff, 1.98 V and +24% at ss,
       1.62 V, both -40 C with low passives) was not written down.
     - The bias cell's note gives both points and the rows they touch, and
       ``test_gm_with_low_passives_against_tool`` holds the tool against
       the gm bench at both.
   * - 7
     - Six mutants of the tool survived the unit tests and the build.
     - See the table below.

The mutants were written again from the review's description, since the
review's own patches are not in the repository. Each was applied to a copy of
the tree and the named test was run there against it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 66

   * - No.
     - Mutant
     - Killed by
   * - 1
     - ``cesia/layout/tech.py``: nsdm as (93, 0) instead of (93, 44).
     - ``signoff run signoff/ota.toml --only drc,lvs`` on the copy
       (2026-12-23): DRC failed 4 of 4 items (nwell.2a, diff/tap.8, nwell.4,
       LU.3) and LVS found no nfet_01v8 in the layout. No own test, since
       signoff checks it.
   * - 2
     - ``cesia/proof.py``: the check that both input steps are in the gm
       log weakened (to "any step" and to "at most two steps").
     - ``test_gm_log_missing_a_step`` in ``tests/test_proof.py``, a log with
       only the up step and one with only the down step.
   * - 3
     - ``cesia/layout/primitives.py``: a met2 bus drawn 50 nm narrower, and
       50 nm wider, than its track.
     - The same signoff run passed both (DRC and LVS clean), so
       ``test_buses_fill_their_tracks`` in ``tests/test_layout.py`` holds
       each drawn bus to the row's bus table within the 5 nm grid. It kills
       both.
   * - 4
     - ``cesia/numeric.py``, ``refine``: the Illinois halving dropped on
       either side, the step's sign flipped, the step halved, the low
       side's factor 1/2 made 1/3.
     - ``test_refine_reaches_exact_root`` in ``tests/test_numeric.py``, on a
       convex and a concave function with the root sqrt(2) to 1e-9, kills
       all five. The high side's factor made 1/3 survives: it is another
       Illinois-type step that still reaches 1e-9 in six steps on both
       functions. No test tells the two apart, and the survivor stands in
       ``signoff/pending`` under ``cesia:mutants``.
   * - 5
     - ``cesia/wake.py``: the rail phase takes the earlier rail.
     - ``test_slower_rail_sets_the_rail_phase`` in ``tests/test_wake.py``,
       with the bias rail's and then the input rail's capacitor made the
       slower one.
   * - 6
     - ``cesia/ota.py`` (now ``cesia/miller.py``): the 1 pF load dropped from Rz, the C1 C2 / Cc term
       dropped from Rz, or the load dropped from p2.
     - ``tests/test_miller.py``: Rz against the hand formula with and
       without the load, and p2 at tt against the hand formula with the
       load. Each of the three fails one test.

Repairs after the fourth review
-------------------------------

The fourth review measured the project at 520e393. Three mutants of the tool
survived every test, the wake prediction's phases were checked for their sum
but not their size, one sizing loop stopped by count without a check, and the
four faults of the inverter proof took most of CI's faults group. Each row
says what was changed and which test or run holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 66

   * - No.
     - Defect
     - Repair and cover
   * - 1
     - ``cesia/settle.py``, ``read_waves``: line numbers counted from 2
       survived, since the tests matched the wording only.
     - ``test_short_row_named_by_line`` in ``tests/test_settle.py`` writes a
       wave file whose third row is short and expects line 3, and line 4
       with a blank line in front. Both cases fail on the mutant.
   * - 2
     - ``cesia/bias.py``: the input pass device's headroom taken as
       ``vdd + vmi`` survived, since no test reached that branch.
     - ``test_input_pass_headroom`` in ``tests/test_bias.py`` widens
       ``input_pass`` in a copy of the record at ss, -40 C, 1.62 V. With 45
       fingers it leaves 81.0 mV across the device and no problem, and with
       46 it leaves 80.2 mV, under the 80.4 mV limit, and exactly that
       problem. The test fails on the mutant.
   * - 3
     - ``cesia/device.py``: an empty look-up with ``else 1`` in place of
       ``else 0.0`` took the spline branch and crashed.
     - ``test_empty_lookup`` in ``tests/test_tables.py`` looks up ``id``
       with empty VGS and VDS, with an empty VSB and with VSB left out, and
       expects a float array of shape (0,). Both cases fail on the mutant.
   * - 4
     - ``tests/test_wake.py`` did not bound the phases' size.
     - ``test_phase_near_hand_figure_at_tt`` holds each phase at tt within
       30% of a hand figure written out in the test: charge over current for
       the reference, first-stage, slew and rail phases, and ln(1/band) over
       the crossover for the settling. The hand figures come within 15% of
       the prediction, and ``test_hand_band_refuses_half_and_twice`` shows
       that half or twice the prediction falls outside the band for every
       phase. Of 15 mutants of ``cesia/wake.py`` tried on a copy, 11 fail
       the file, among them the tail capacitance halved in the network and
       in the first-stage phase and the Miller capacitor's count divided in
       both. Four survive. Two divide the replica PMOS's finger count, which
       is about 14% of the bias rail's capacitance while the input rail sets
       the rail phase at tt. One divides the input PMOS's finger count in a
       conductance. One doubles the start-up's tail current, which moves the
       first-stage and slew phases by about 25%. They stand under
       ``cesia:mutants`` in the pending list.
   * - 5
     - ``cesia/bias.py`` sized the mirror in three passes without checking
       that the last one left it unchanged.
     - Up to ``MIRROR_PASSES`` (4) passes run, the loop stops at the first
       pass that leaves the mirror's fingers unchanged, and sizing fails
       with ``SizeError`` when the last pass still moved them. Today's input
       goes 42, 55, 56 and then 56 unchanged, so the record is the same byte
       for byte (``test_record_is_current``). ``test_mirror_still_moving``
       allows one pass and expects the error.
   * - 6
     - ``width_axis_dropped``, ``width_axis_dropped_proof``,
       ``gmp_dropped`` and ``pfet_corner_mirrored`` ran the whole proof of
       1044 cases, and the first two rebuilt all ten tables.
     - ``python -m cesia.proof --only FILE`` runs the cases named in the file
       (``make proof PROOF_CASES=FILE``), and ``python -m cesia tables
       --corners tt`` builds some corners alone (``TABLE_CORNERS=tt``). The
       three lists in ``tests/faults/*.cases`` are written by
       ``tests/faults/make_cases.py`` from the full proof on the clean tree
       and on a copy with each patch (2026-12-24). Each holds the cases that
       its fault moves past a limit at tt for the width patch (141 of 546,
       the only tables its copy builds), at tt and 27 C for the PMOS gm
       (84 of 1044) and at sf and fs and 27 C for the mirrored corner
       (96 of 288, every case it moves being at sf or fs). On copies here
       each subset failed with every case a miss and passed on the clean
       tree, in 8.6 s to 13.2 s each, where the whole proof took 49 s and
       67 s in the CI runs of f59f41d and a2f03db. In the
       two-core CI run of a2f03db the four faults took 66, 70, 8 and 21 s
       and were caught, and the faults group 175 s, against 630 s in the
       run of f59f41d (README, "CI time").

Findings on the joined cells
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 44 36 16

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - With VCM unloaded and EN high, the joined cells stayed off after slow
       supply ramps when cold, because the start-up latched before the
       reference conducted.
     - The start-up senses replica P's current, with hysteresis instead of a
       latch.
     - ``ota_ramp_slow``
   * - 2
     - The 56.8 deg Miller margin and 61.7 deg CMFB margin came from decks
       with ideal sources in the loop. The joined cells fail both rows, at
       ss_cold and ff_cold.
     - The pending rows and notes say so.
     - pending list
