Design review
=============

This table keeps the faults that were found in the Varith plan before the circuit was designed, together with the cases of a second review of the plan. Rows 14 to 18 are the findings on the changes after the first circuit. Where the built design departs from their fixes (the DAC's follower loop in place of a larger diode bank, vr_gain's floor clamp kept as the clamp on the OTA's OUT, VO's 5 pF inside vr_comp, the output switch's sizes, the residual from an operating point and the three-part start-up figure), a reviewer with no part in the changes worked cases through them by reading and by short single simulations. It found no fatal or serious fault. It measured the follower loop's phase margin at about 60° at ss_cold and 66° at ff_hot with 70 pF on the unit gates, and VO's error 5 µs after a saturating trial at 0.3 to 10.5 mV. Its three minor findings are rows R4 to R6. It did not check the loop at tt or under mismatch, the open switch's leakage at ff_hot, or the extracted netlists. Rows M1 to M7 are the findings of a further reviewer, who had no part in it, on the plan for the model, its bench and the self-checking logic bench. It worked the plan by reading and by short single runs in a copy, and checked the predicted code against an emulation of the logic for every threshold from −10 to 275. Rows 19 to 29 are the findings of the review of the built design and of the plan's power-down, with findings 22, 23, 25 and 26 left for the second sensing pair. Where the fixes depart from the plan's (the decision taken at the end of the period on a short clock pulse, the power-down devices in vr_dac, the logic's hold-off flag), a reviewer with no part in them worked cases through them by reading, by an Icarus testbench and by single runs of the ``decision`` and ``powerdown`` benches at and beyond the corners. Its findings are rows P1 to P6, and the first fix of row 20 is among them. It did not check the layouts, mismatch samples or the ``cal`` and ``sense`` benches. Rows 30 to 40 are the findings of the review of the drawn sensor with power-down. Where a fix departs from the plan's (the ceiling clamp in vr_gain, and the DAC left as it was because the plan's longer unit device has no model), a reviewer with no part in it read the specification, the plan and the change and worked cases through it by single runs at and beyond the corners, with its own probe of the clamp's leakage and loop gain. It found no fatal or serious fault, and its two minor findings are rows Q1 and Q2. It did not check mismatch samples, the ``powerdown``, ``pin`` and ``cal`` benches with the clamp, or the corner with fast nfets and slow pfets when cold. Rows 22, 23, 25 and 26 were left from the plan's review for the second sensing pair. Before vr_mux and the logic's select were built, a reviewer with no part in them read the specification, the plan and their design, and worked cases through it by single runs of one transmission gate, of four pnps with ideal sources, and of the select register in Icarus. Its findings are rows S1 to S5, and the switch sizes of row S3 are its own. It did not run the whole circuit with vr_mux, switch mismatch, the extracted layouts or the flow. Rows 41 and 42 are faults in the plan's self-test and supply budget that runs found while the self-test was built. Before the self-test and the single-defect campaign were built, a reviewer with no part in them read the specification, the plan and their design, and worked cases through it by operating points of the extracted sensor with single defects edited in and by counts over the extracted netlist. Its findings are rows D1 to D11, and the two-sided step of row 41 answers two of them. It did not run transients, noise, mismatch seeds or the campaign. Each row gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt and ΔT = +5 °C the balance lies near u = 173. With the signed code driven straight to the DAC, the first trial put full negative current on it, the search ended at code +127 with no margin, and reset left the DAC at full scale.
     - fatal
     - The search runs on the offset-binary value u, which ``trim`` drives to the DAC. ``code`` reports u − 128, ``load`` takes a two's-complement code, and reset and ``start`` set u = 128.
     - Icarus testbench ``tests/logic/vr_cal_tb.sv`` (codes −128, 0 and +127 give u = 0, 128 and 255; reset gives 128), run by ``make check``. The ``cal`` bench at tt, ΔT = 0.
   * - 2
     - With the DAC injecting on the wrong OTA drain, every trial raised VOUT and the search ended at a rail at every corner.
     - serious
     - EH drives the pair device on the mirror's diode side (DH), ER's device drives OUT. IA feeds OUT and IB feeds DH, so a larger u lowers VOUT.
     - Own row ``lsb_step``: ``sense`` prints the VOUT step for one code up at the calibrated point, which must lie between −0.3 and −0.05 V.
   * - 3
     - Icarus can't simulate the Verilog-A model with its thermal node, so a logic bench around the model in Icarus can't run.
     - serious
     - The self-checking logic bench runs in ngspice with the logic through d_cosim and the model through OSDI. The reset test runs in Icarus alone.
     - Row ``logic_reset`` (Icarus reset test with every input unknown, ``logic`` bench). Row ``logic_bench`` (``logic`` bench, 18 cases in ngspice with the logic through d_cosim and the model through OSDI).
   * - 4
     - A pfet_01v8 mirror load needs about 1.1 V of VSG at ss_cold, which left the lvt pair 0.2 V of VDS at 1.62 V.
     - serious
     - The OTA's mirror load and the gain stage's input device are pfet_01v8_lvt.
     - ``ota`` bench prints the pair's and the tail's VDS at each corner. The run at the crossings of the ranges (slow and hot at 1.62 V, fast and cold at 1.98 V) comes with the corner work.
   * - 5
     - The hot block's 4.47 mA (changing by 0.71 mA in mode RF) through a shared 0.4 Ω ground would put up to 1.8 mV, about 1 °C, on a local base.
     - serious
     - vr_pnp has its own base port, and ``design/vr_sensor.spice`` returns each base on a quiet metal line to the OTA's ground point. The hot pnp's collector sits on the hot block's ground.
     - Own row ``ground``: VOUT moves by at most 0.015 °C equivalent when the hot block's ground current steps by 0.71 mA or is cut.
   * - 6
     - A good block's largest power drop (1.7 mW, 0.2 °C) drove VOUT out of its linear range at 3 V/°C.
     - serious
     - The chain gain is held to 400 to 1050, so S stays under 2 V/°C.
     - Own row ``drop_gain``: ``cal`` prints the gain error of a −0.25 °C step from the calibrated point, at most 10 %. The model's replay of the paper's steps and drops at three corners in the model records (``make records``), and in each ``model`` run.
   * - 7
     - 75 ``cal`` runs, the DAC's mismatch runs, the flow and the layouts came to about 55 minutes on two cores, and about 90 with a fault aimed at the residual row.
     - serious
     - ``cal`` starts from its operating point, and planted circuit faults aim at rows of three runs or fewer.
     - CPU times of one ``cal`` run at tt and at ss_cold and of the whole CI run, recorded in the README.
   * - 8
     - A further +0.05 °C step from the calibrated point pushed VOUT past its linear range at ff_hot, so S was measured on the clipped curve.
     - minor
     - S is taken from two operating points at ΔT ± 0.025 °C around the calibrated point, with the final code held.
     - ``cal`` and ``sense`` as built.
   * - 9
     - The kit's pnp gives 1.72 mV/°C at −20 °C, below the planned 1.8 mV/°C.
     - minor
     - The slope budget is 1.70 to 1.95 mV/°C and the noise budget follows the slope of each corner.
     - ``pnp`` bench at each corner.
   * - 10
     - The offset budget counted only the input pair, so σ came to about 1.55 mV, not 1.3 mV.
     - minor
     - σ ≤ 1.6 mV with pair area ≥ 40 µm², lvt load ≥ 200 µm² and emitter sources ≥ 60 µm². The DAC span still covers 3σ and ±5 °C at −20 °C.
     - Row ``convergence`` over 8 seeds at three corners.
   * - 11
     - The noise sources left out the pnp's own flicker noise, 8 to 10 µV of a 12 to 15 µV total.
     - minor
     - The noise budget is 17 µV, and every poly resistor must show its noise in ``.noise``.
     - Row ``noise``.
   * - 12
     - About 25 pF of DAC gates on VBP gives 25 to 35 µs of start-up at ss_cold.
     - minor
     - The start-up budget is 35 µs with every real load on VBP and VBN.
     - Row ``startup``, whose bench instantiates the OTA, the DAC and the gain stage as the bias's loads.
   * - 13
     - The supply budget counted the DAC's current twice.
     - minor
     - The DAC's current returns through the tail, so the budget is 35 µA at typical.
     - Row ``power``.
   * - R1
     - The step from u = 127 to 128 swaps 127 units for 128. With σ(I)/I = 1.5 % its σ is 0.24 LSB, so a 3σ part has a 1.72 LSB step, about 0.22 °C, plus 0.022 °C of comparator offset, if balance lies just below u = 128. The locked rows sample too few points to meet it and ``dac`` printed only the smallest step.
     - serious
     - The widest step gets its own row. The half-LSB end step, which would halve the residual, is not built yet.
     - Own row ``dac_widest_step``: ``dac`` prints the widest step in mean steps, at most 1.35 over 8 samples at three corners.
   * - R2
     - A start-up branch that turns off too early lets the bias fall back to zero current. The current is then within 2 % of its final value at once, and the start-up row passes on a dead sensor.
     - serious
     - The ``startup`` bench solves the conducting operating point separately, checks it against the design current, and counts settling against that point. A current that never reaches it prints the whole simulated time after the ramp, so the row fails.
     - Row ``startup`` and its planted fault, a start-up branch that can never fire.
   * - R3
     - A tester's 50 pF on VOUT, behind about 100 kΩ of gain-stage output resistance, settles with a 5 µs time constant, so a trial is judged before VOUT has settled and the search can end three codes off.
     - serious
     - The comparator reads the internal node VO, and an output switch in vr_gain joins VO to the pin only once ``done`` is high (findings 15, 17 and 18).
     - Every whole-circuit bench loads the pin with 50 pF and 10 MΩ. Own row ``pin_settle``.
   * - 14
     - The search leaves VOUT up to the local step above VREF, and one rounding unit removes half the mean step. With the widest step at 1.2 mean steps the remainder is 0.7 steps, 0.148 °C with the comparator at ff_hot's 0.18 °C step, against the 0.1 °C stretch.
     - serious
     - The DAC's unit is 8.6 nA at tt, so its span is about ±25 mV input-referred, and a rounding unit joins IA while ``done`` is high. The residual budget is the widest step less half the mean step, plus the comparator's offset and the pin's droop.
     - Rows ``residual`` and ``residual_stretch`` over 8 seeds at three corners, own row ``dac_widest_step``. ``sense`` prints the step.
   * - 15
     - Moving the comparator to VO removed its kickback balance: VO alone carries 0.1 to 0.2 pF behind 100 kΩ against 5 pF on INN, about 10 to 18 mV of offset.
     - serious
     - vr_comp holds 5 pF of MIM on INP as well as on INN, which also gives VO a pole near 0.5 µs.
     - ``comp`` bench with 100 kΩ on INP, its mismatch samples at ss_cold and ff_hot in the README. Row ``residual``.
   * - 16
     - No diode bank can settle the DAC's unit-gate node within 2 µs after a trial that saturates VOUT, since its time constant stays near 1.2 µs with 12 nA units.
     - serious
     - vr_gain's floor clamp holds the OTA's OUT about 0.4 V under VDD while VO sits at its floor, so the IA-side stacks stay saturated. In place of a larger diode bank, an nfet_01v8_lvt follower inside the loop of 17 reference stacks drives the unit-gate node, which then settles within a microsecond of a disturbance and within 15 µs of power-up.
     - Own row ``dac_recovery`` (``recovery`` bench, at most 0.1 step at the decision after a saturating trial, three corners). Row ``startup``, whose bench times the DAC's current and the OTA's output as well as the bias. With the follower in place the clamp is no longer needed for the row: a schematic run of ``recovery`` without it gave 0.026, 0.024 and 0.012 steps at tt, ss_cold and ff_hot, against 0.0006, 0.0034 and 0.0037 with it. It is kept for that margin, and its comment says that it serves the DAC.
   * - 17
     - A standard-Vt output switch is near cut-off at VREF at ss_cold and 1.62 V, about 400 kΩ, so the tester's 10 MΩ takes 43 mV and the pin needs about 150 µs.
     - serious
     - The switch is nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_lvt W=6 L=0.35.
     - ``gain`` bench prints ``switch_kohm_max`` from 0.4 to 1.3 V at each corner (3.8 kΩ at ss_cold). The crossings run.
   * - 18
     - Reading the settled pin inside the search transient would double the CPU time of ``cal``.
     - serious
     - The residual comes from an operating point of the held code with ``done`` high, and the search transient ends at 88 µs, 3 µs after ``done``.
     - ``cal`` as built, its CPU time in the README. Own row ``pin_settle`` at ss_cold with the pin starting at 0 V.
   * - R4
     - The start-up figure took each quantity to 2 % of its level. At ff_hot_rhigh OUT sits at 1.644 V, so its band was ±33 mV, about four code steps at OUT, and the DAC's band about five units, so the row could pass while the search's first trials still saw a moving chain.
     - minor
     - The DAC's current settles to one unit (half a code step) and the OTA's OUT to 4 mV. The bias current keeps its 2 % band.
     - Row ``startup`` and the tests of the post script with the DAC or OUT settling last.
   * - R5
     - The DAC's pfet_01v8 W=0.42 L=20 falls at ss into a kit bin with a negative Pclm, which ngspice's model check refuses. Runs pass only with that check off, as the sign-off command sets it.
     - minor
     - Kept, with the reason in the failure notes. The loop sets the unit current by ratio, and the stacks' output conductance stays positive from 0.2 to 1.0 V at ss and −20 °C.
     - The DAC's rows at ss_cold (``dac_monotonic``, ``dac_widest_step``, ``dac_recovery``).
   * - R6
     - The ``ota`` bench showed VO about 0.4 V short 5 µs after an overdrive at every crossing.
     - minor
     - The bench had closed the output switch, so the pin's 50 pF loaded VO. It now leaves the switch open, as in the search, and VO is within 2 to 22 mV 5 µs after release.
     - ``ota`` bench in the crossings run.
   * - M1
     - The ``ota`` and ``dac`` benches took their bias from ideal 1 µA references and the OTA saw 1.5 µA of stand-in DAC current per side. vr_bias gives 0.74 µA at ss_cold and 1.34 µA at ff_hot, so the chain gain read from the bench was 757 and 603 where the sensor has about 609 and 686, and the model's sensitivity missed the transistors' by 24 % and 12 %.
     - fatal
     - The ``ota``, ``gain`` and ``dac`` benches take their bias from vr_bias, the OTA's stand-in DAC carries 1.1 µA per side, the model's slope is moved to the emitter current that the OTA gives the pnp, and the model's VO has the gain stage's output resistance, so the tester's 10 MΩ loads it as it loads the transistors.
     - Row ``model_agreement`` (``model`` bench, three corners): 0.8 %, 1.6 % and 3.2 % at tt, ss_cold and ff_hot in single runs. Test ``modelparams-5b`` for the slope's move.
   * - M2
     - A gain stage whose load resistors are drawn at half length keeps 0.72 of its gain, since its current and gm rise, so the chain gain stays at 433 or more and no row catches the slip.
     - fatal
     - The planted circuit fault is the DAC's reference sink drawn with three nfets in series in place of six, which doubles every unit's current and the DAC's span. Own rows on the model's figures hold the chain gain within 400 to 1050 and the half span within 20 to 30 mV.
     - Fault ``dac_sink_short`` (``tests/faults/dac_sink_short.patch``), which the row ``dac_span`` must catch: 52.4 mV at tt in a single run.
   * - M3
     - A start that restarts ``trial`` but keeps ``value`` gives the right code whenever the first search's threshold equals the second's, which was so in the restart case.
     - serious
     - The restart case moves the hot block's power between the two searches (from −5 to +5 °C), with the model's thermal time constant cut to 1 µs in the logic bench so that the step settles within a clock period.
     - ``logic`` bench, case ``restart``. Run here against a copy of the logic with that slip, the bench reported 6 failures.
   * - M4
     - No case started a search while ``done`` was high, so a start that leaves ``done`` set (and the rounding unit on through the search) passed.
     - serious
     - Case ``start_after_load``: a search, a load, then a start with the threshold moved by exactly 20 codes. ``done`` must fall at the start's edge and the new code must be the predicted one.
     - ``logic`` bench. Against a copy with that slip, 4 failures.
   * - M5
     - With the comparator's bridge at one threshold no unknown can arise, so the unknown-input case could not fail.
     - minor
     - The comparator's input alone goes through a bridge with an unknown band from 30 to 70 % of VDD, and the case holds that input at VDD/2 across one decision. The check requires the unknown in that trim bit alone, which shows that it arrived. The other inputs keep one threshold, because a clock through such a band gives Icarus two rising edges.
     - ``logic`` bench, case ``unknown``.
   * - M6
     - The ``ota`` bench prints EH − ER at balance, while the model subtracts its offset, so an offset taken with the wrong sign moves the model's code by about 6 codes at tt and nothing would catch it.
     - minor
     - The model's offset is the negative of the bench's figure.
     - Test ``modelparams-5``. Own row ``model_code``: the model's calibrated code within 3 codes of the transistors' at each corner (0, 2 and 1 in single runs).
   * - M7
     - The ``dac`` bench sweeps all 256 codes, 22 to 47 s, where the model needs only the span.
     - minor
     - Not changed, so that the model and the ``dac`` rows read one sweep.
     - The ``model`` bench's CPU time in the README.
   * - 19
     - ``flow/run.tcl`` put TMPDIR inside its work folder, and ABC inside Yosys hangs for good when TMPDIR is a long path. Synthesis hung from a 75-character folder and from the sign-off run's folder under a 14-character checkout path, so CI stopped until its own time limit.
     - serious
     - The flow gives its tools a private folder made by ``mktemp -d`` under /tmp (mode 700), removed after the run whether it passed or failed, and runs each stage under a time-out of about ten times its usual length. A stage that times out fails with its name.
     - ``tests/flowfolder.test``: synthesis alone from a 114-character folder under a time-out, and a stage that outlives its time-out failing with its name. The ``flow`` bench inside the sign-off run. The hang itself did not occur here with the old script in two tries from long folders, so the test guards the fix but does not reproduce the fault.
   * - 20
     - The comparator decided at CLK's fall, 5 µs after a trial was set. VO's own pole (about 220 kΩ against the comparator's 5 pF, 1.2 µs) left VO 0.63 to 0.75 code steps from its settled value after a trial from the ceiling, and 0.02 to 0.10 steps after one from the floor.
     - serious
     - The plan's "decision later in the period". CLK is high for 0.5 µs of its 10 µs period, the comparator decides at its rising edge, and the logic runs on CLK inverted, so each trial is set at CLK's fall and settles for 9.5 µs. A first version with a 50 % clock and a delay chain on the logic's clock is described in row P2.
     - Own rows ``decision_error`` (at most 0.05 steps) and ``decision_timing`` (CMP settled at least 100 ns before the logic's edge), both from the ``decision`` bench at three corners, which runs the clocked comparator after a trial from the floor and one from the ceiling: 0.018, 0.032 and 0.009 steps and 500, 499 and 500 ns at tt, ss_cold and ff_hot in the release run of 2026-12-23, every block extracted. The ``cal`` rows over 8 seeds.
   * - 21
     - The DAC's reference loop (17 reference stacks, the high-impedance node with its 2.2 pF, the lvt follower into about 70 pF of unit gates) is a feedback amplifier whose stability had only been shown by a transient.
     - serious
     - None needed. Its loop gain, with the loop broken at the follower's gate by 1 GH and driven through 1 F in a copy of the extracted netlist, gives 63, 65 and 61° of phase margin and 15 to 16 dB of gain margin at tt, ss_cold and ff_hot, with the operating point checked against the closed loop's to within 1 mV.
     - Locked row ``stability`` (``loop`` bench, three corners). Tests of the margin measurement on one, two and three real poles and of the netlist surgery (``tests/loopgain.test``).
   * - 22
     - A change of SEL during a search would finish the search on the other pair. With pair 1 at u = 160 and pair 2 at u = 102, SEL flipped after bit 6 keeps u within 128 to 191, pair 2 drops every later bit, and the search ends at code 0 with ``in_window`` high for a window of −24 to +24, while pair 2's code is −26.
     - serious
     - vr_cal takes SEL into a register, ``msel``, on the clock edge that takes an accepted ``start`` or ``load``. Reset and PD clear it, and SEL is ignored with ``start`` during the hold-off. ``msel`` reaches vr_mux through a kit buffer (the net SELECT).
     - ``logic`` bench cases ``select_mid_search``, ``select_while_done``, ``select_on_load``, ``select_start_and_load`` and ``select_power_down``, and 20 ``msel`` checks in the Icarus reset test. Copies of the logic with ``msel`` wired to SEL, SEL taken during the hold-off, SEL taken by ``start`` alone, and ``msel`` without reset fail 38, 10, 3 and 24 checks. Every ``cal`` run raises SEL while pair 1's code is held and refuses a run in which MSEL moved before the second ``start``.
   * - 23
     - A change of SEL while ``done`` is high would put the new pair's step behind the tester's 50 pF, with pair 1's code and ``in_window`` beside it.
     - serious
     - The registered select of row 22. On ``start`` the mux changes on the edge that opens the output switch, and on ``load`` the pin's 50 µs wait applies.
     - Own row ``pin_swap`` (``pin`` bench at ss_cold): pair 1 held with ``done`` high, then pair 2's code and MSEL loaded together with pair 2 5 °C warmer, trim 129 to 176. The pin stays within 1.4 mV, inside 0.01 °C, so it reads 0 µs.
   * - 24
     - Holding VBN at VSS in power-down would let START rise, and XM8 would fight the VBP pull-up with 0.1 mA or more. Clamping START alone keeps the start-up branch's 0.36 µA.
     - serious
     - PD drives M5's gate, which opens the branch's supply, and M9 holds START at VSS. M10 pulls VBP to VDD and M11 pulls VBN to VSS. In vr_dac, PD takes the unit gates and IA (the OTA's OUT) to VDD and the reference node to VSS, and opens the rounding unit's switch to VSS (row P3). The comparator's clock is held low, so the latch rests in reset.
     - Own rows ``pd_current_tt`` (at most 0.1 µA) and ``pd_current_ff_hot`` (at most 2 µA) from the ``powerdown`` bench with the clock running, and ``wake`` (at most 50 µs), which shows the start-up branch firing after PD falls at every corner. The release run of 2026-12-23, every block extracted: 0.0093 µA at tt, 0.81 µA at ff_hot, and wake-up in 21.7, 23.9 and 17.7 µs at tt, ss_cold and ff_hot.
   * - 25
     - The second pair was checked on nominal devices only. Its own pnps, sources, switches and lines would have escaped every residual, convergence, noise and extracted sensitivity row.
     - serious
     - Every ``cal`` run calibrates pair 1, then pair 2 after a second ``start``, both hot pnps at the row's ΔT, and reads both held operating points. Pair 2's figures carry the suffix 2 and are judged by own rows with the first pair's limits, corners, seeds and temperature differences. ``sense`` and ``ground`` measure both pairs.
     - Own rows ``function2_tt``, ``function2``, ``residual2``, ``residual2_stretch``, ``convergence2``, ``drop_gain2``, ``sensitivity2``, ``noise2``, ``noise2_stretch``, ``lsb_step2``, ``ground2``, ``model_agreement2`` and ``isolation``. The planted fault ``mux_pair_crossed`` (pair 2's hot switch on pair 1's emitter, in the schematic and the layout) fails ``sensitivity2``.
   * - 26
     - With the unselected pair biased, the supply budget of 35 µA no longer closes: 34.3 µA plus 8 µA.
     - minor
     - The budget is 43 µA at typical.
     - Own row ``supply_current`` from the ``cal`` bench at tt: 42.18 µA on 2026-12-23, every block extracted.
   * - 27
     - A ``start`` at the first edge after PD falls would decide its high bits while the bias and the DAC still move.
     - minor
     - vr_cal ignores ``start`` and ``load`` on the first six edges of its clock after PD falls. A flag set by PD and cleared as ``rst_n`` rises arms the hold-off, so a plain reset gives none. That flag is clocked by ``rst_n``, which static timing lists as one unclocked register pin, and a reset that ends after PD fell ends the hold-off early (row P1).
     - ``logic`` bench cases ``power_down`` and ``start_after_power_down``, and the wake-up checks of the Icarus reset test, which also fail against copies of the logic with a hold-off of 5 or 7 periods.
   * - 28
     - The port lists did not name the new pins.
     - minor
     - vr_bias is VDD VSS PD VBP VBN, vr_dac is VDD VSS VBP PD T0..T7 R IA IB, and vr_cal takes ``pd`` after ``rst_n``. The sensor gains the pin PD and gives the logic its clock LCLK. SEL and ``msel`` come with the second sensing pair.
     - LVS of the drawn vr_bias and vr_dac (``signoff/vr_bias.toml``, ``signoff/vr_dac.toml``). The logic's reset test.
   * - 29
     - With the decision error of finding 20, the stretch residual budget came to about 0.105 °C at ff_hot.
     - minor
     - The decision term falls from up to 0.027 °C to at most 0.0034 °C (0.032 steps at ss_cold in the release run, 0.009 steps or 0.001 °C at ff_hot). With the release run's widest step at ff_hot the stacked budget is (1.236 − 0.5) × 0.120 + 0.0063 + 0.007 + 0.001 ≈ 0.103 °C, still a little over the stretch goal as a sum of worst cases, while the 72 residuals of that run reach 0.0751 °C. The widest DAC step is not held further here.
     - Own row ``dac_widest_step`` and the stretch row ``residual_stretch`` over 8 seeds at three corners.
   * - P1
     - The hold-off after PD is lost when ``rst_n`` rises after PD has fallen: with both low, PD released first and ``rst_n`` one edge later, a ``start`` at the second edge runs a search while the chain still settles (Icarus, three sequences).
     - minor
     - Not changed. The fix offered (a hold-off after every reset, which would also cover power-on) would move the first ``start`` of every ``cal`` run and of most logic bench cases by six periods. The datasheet tells you to wait 50 µs after any reset before the first ``start``.
     - The datasheet's power-down sequence. The reset test checks the hold-off with ``rst_n`` held high.
   * - P2
     - With a 50 % clock and the logic on CLK delayed by six delay buffers, the comparator's decision reached CMP 0.1 ns after the logic's edge at ss, −20 °C and 1.98 V, so a bit would be taken from the previous trial's decision.
     - serious
     - The delay chain is gone. CLK is high for 0.5 µs, the comparator decides at its rising edge and the logic acts at its falling edge, so the decision is half a microsecond old when it is taken. It also removes the chain's CPU cost, which had grown faster than its length.
     - Own row ``decision_timing`` (at least 100 ns) at three corners.
   * - P3
     - With PD high the OTA's OUT floated 89 mV under VDD at ff_hot, so the gain stage's lvt input and the rounding unit's lvt switch leaked 1.08 and 0.49 µA, and the sensor drew 1.74 µA. 50 nA more leakage on OUT would have crossed the 2 µA limit.
     - serious
     - vr_dac holds IA (the OTA's OUT) at VDD in power-down and opens the rounding unit's switch to VSS through a NAND in its R buffer. The current at ff_hot fell to 0.83 µA on the schematic, and to 0.81 µA with every block extracted in the release run.
     - Own row ``pd_current_ff_hot``.
   * - P4
     - The ``powerdown`` bench leaves out the logic's own leakage. The routed vr_cal's Liberty gives about 1.2 µA at the flow's fast corner (ff, 100 °C, 1.95 V), mostly its port buffers and flip-flops. This is an estimate from the Liberty, not a simulation.
     - serious
     - Mended with row 31. The ``powerdown`` bench now simulates the routed logic, extracted from its layout, and the rows hold the whole sensor.
     - Own rows ``pd_current_tt`` and ``pd_current_ff_hot``.
   * - P5
     - The first ``decision_timing`` row claimed a fixed overdrive, but the bench's overdrive was whatever the DC search left, down to 1.2 mV.
     - minor
     - With half a microsecond between the decision and the logic's edge, the overdrive no longer bears on the margin, and the row's text no longer claims one.
     - ``decision`` bench.
   * - P6
     - The tester's ``start``, ``load`` and ``code_in`` were sampled a few ns after CLK's rising edge, so an input changed just after the edge could be taken on that edge.
     - minor
     - The logic now samples at CLK's falling edge. The datasheet asks you to change these inputs while CLK is low, away from the falling edge.
     - The datasheet's pin table.
   * - 30
     - A ``cal`` run costs too much for a second pair. It is 75 of the sign-off run's runs and 6078 of its 9336 CPU-seconds, and two pairs in each run would take CI past 30 minutes. The extracted DAC holds 1098 of the sensor's 1310 devices and 2517 of its 2826 capacitors.
     - serious
     - Not met. The plan's lever, one L=60 device a unit, can't be simulated (row 39). Dummies cost nothing, because their nodes never move. Joining the two inner nodes of every stack of a group (546 nets to 20) gave 66 to 79 % of the search deck's transient in side-by-side pairs, and one device a unit with no inner nodes about 26 %, so the devices that move, not the nodes, hold most of the time. A single W=1.26 L=20 device a unit has 1.92 times the stack's current spread, which the widest-step row can't take. The DAC is unchanged, and ``cal_cpu`` stays in ``signoff/pending`` with its figures.
     - ``cal`` at tt, three rounds side by side with the tree before this stage (README, Run times). ``make unitspread``. Experiments on copies of the extracted search deck, not committed.
   * - 31
     - The ``powerdown`` rows held the analog core only, while the routed vr_cal stayed powered, in reset, with CLK running.
     - serious
     - The ``powerdown`` bench simulates the routed vr_cal from its layout extracted by Magic (row 37), on the sensor's supply with ``pd`` high. Its share is 0.0022 µA at tt and 0.029 µA at ff_hot. Its leakage in the kit's SPICE models is far below its Liberty (a dfrtp_1 at ff, 100 °C, 1.95 V leaks 0.62 nA in ngspice against 18 nA in the Liberty), so even the Liberty's figures would keep the 2 µA budget.
     - Own rows ``pd_current_tt`` and ``pd_current_ff_hot``, with the logic's outputs checked at trim 128 and ``done`` low. ``make crossings`` (the bench at six crossings, 0.834 µA at worst).
   * - 32
     - At ss, 85 °C, 1.62 V the decision after a trial from the ceiling came to 0.052 steps, over the 0.05 budget.
     - serious
     - During a trial from code 0 the OTA's OUT (the gain stage's IN) fell to 0.31 V and needed about 2.5 µs to come back, so VO left its ceiling late. vr_gain now has a ceiling clamp, an nfet_01v8_lvt follower from VDD to IN with its gate on VO, which holds IN about 0.65 V under VO at the ceiling and is off over VO's linear range. The error is 0.015 steps at 1.62 V and 0.025 at 1.98 V.
     - Own row ``decision_error_slow_hot`` (row 38). ``make crossings``.
   * - 33
     - The ``decision`` bench refused a 1 µs clock pulse by its own guard, so the datasheet's upper end of the range had never run.
     - minor
     - The bench takes CLK's high time as the parameter ``clk_high_us``, places its trials from it, and requires the logic's edge after CMP, no earlier than CLK's fall and within 100 ns of it. With 1 µs the decision error is 0.057 steps at ff, 1.98 V, 85 °C with high resistors and capacitors, so the datasheet gives 0.2 to 0.5 µs, and the miss is listed in ``signoff/pending``.
     - ``tests/decision.test`` (known answers at 0.2, 0.5 and 1 µs, both orders, late and swapped edges, garbled input). ``decision`` at 0.2 and 1 µs at three corners and six crossings in ``make crossings``.
   * - 34
     - The crossings record predated power-down and the new clocking, and the ``decision``, ``loop``, ``wake`` and ``powerdown`` benches had never run at a crossing.
     - minor
     - ``make crossings`` runs them too, adds slow transistors at 85 °C and 1.98 V, and simulates the extracted cells.
     - ``doc/crossings.md``, made on 2026-12-23.
   * - 35
     - Device comments repeated a refrain instead of a reason, and the DAC's picture showed only its n-well.
     - minor
     - Every device of vr_comp and vr_bias gives its own reason. The DAC's layout script lists each stack's group, and the picture colours every stack by it.
     - Reading the schematics. ``make pictures``.
   * - 36
     - With PD high the running clock into the routed logic used the whole 0.1 µA budget at tt.
     - serious
     - LCLK comes from a kit nor2 of CLK and PD. The hold-off after PD is five or six periods, and the datasheet says so.
     - The check run of row 37. ``logic`` cases with PD falling while CLK is low (``start`` first taken at the sixth falling edge) and while it is high (the seventh).
   * - 37
     - The kit's cell netlists carry no wiring, capacitors or junction areas and would read the clock's current about a third low.
     - serious
     - The flow's final GDS, which holds the kit's cell layouts, is extracted flat by Magic with capacitance only (2013 devices and 10353 capacitors), as a build product of ``make test``. The extraction fails when a logic cell comes without devices.
     - Check run on 2026-12-23 with the gate taken out of a copy of the sensor: the logic's share at tt was 0.1125 µA, 17 % above the Liberty's 0.096 µA, and the whole sensor 0.1246 µA, over the budget. With the gate the sensor draws 0.0075 µA.
   * - 38
     - The slow process had never run at 1.98 V and 85 °C, where a ceiling trial's overdrive is largest.
     - serious
     - The ceiling clamp of row 32 is sized there. An nfet follower of W=4 L=0.15 gave 0.025 steps, against 0.024 to 0.040 for other sizes.
     - Own row ``decision_error_slow_hot`` on the slow corner at 85 °C, 1.62 and 1.98 V.
   * - 39
     - One L=60 device a DAC unit would not halve a ``cal`` run on its own.
     - serious
     - It can't be built at all in simulation. The kit's models that the sign-off command loads give pfet_01v8 (and its lvt and hvt flavours) length bins only up to 20.2 µm, and a W=0.42 L=60 device stops ngspice with "could not find a valid modelname". The 20 to 100 µm bins exist only in model files that the kit's combined library does not load. The stacks of three L=20 stay.
     - ``make unitspread``: 300 samples at tt, stack of three W=0.42 L=20 at 1.00 % against one W=1.26 L=20 of the same gate area at 1.92 %. The DAC's rows over 8 seeds at three corners are those of the release run.
   * - 40
     - The routed block's port order is not the RTL's, so an instance line written in the RTL's order would tie its inputs to the wrong nets without a word from ngspice.
     - minor
     - ``lib/portmap.tcl`` builds the instance line by port name from the extracted ``.subckt`` line and refuses a netlist missing a port or a supply, and a map that names a port the block lacks.
     - ``tests/portmap.test`` (reordered ports against a known line, a missing port, a missing supply, a garbled port, an absent or doubled ``.subckt``, no ``.ends``, an unknown or unmapped port, a missing file). The ``powerdown`` bench prints the logic's own trim and ``done``.
   * - Q1
     - The ceiling clamp leaks on slow pfets and fast nfets at 85 °C and 1.62 V, a skewed corner outside the specification's: 1.4 nA into IN with VO at 1.23 V, which lowers the chain's slope there to 74 % and moves the top of VO's linear range from about 1.27 V to about 1.17 V. At the calibrated point VO is unchanged, and at ss, 85 °C the slope near 1.29 V falls by 1.6 %.
     - minor
     - Not changed. No row reads VO above about 1.06 V, since mode RF and the search move it down from VREF. The schematic's note now gives the margin at that corner. A longer or standard-Vt clamp was not tried.
     - The reviewer's probe at sf, 85 °C, 1.62 V, with and without the clamp.
   * - Q2
     - The README and the crossings did not yet carry the clamp's figures or runs at both ends of the clock range.
     - minor
     - Both are written from the runs of this stage.
     - README results table, ``doc/crossings.md``.
   * - S1
     - The design of the second pair named no case that would catch a select wired straight to SEL, or one taken during the hold-off, since ``cal`` keeps SEL high from before its second ``start`` and the other benches set MSEL by a source.
     - serious
     - The ``logic`` cases and reset-test checks of row 22, and the ``pin_swap`` case of row 23.
     - As rows 22 and 23.
   * - S2
     - A ``cal`` run with two searches runs 178 µs against 88 µs, which would take CI past 30 minutes.
     - serious
     - The whole-circuit decks and the ``startup``, ``wake`` and ``recovery`` decks are solved with KLU, which took 0.63 times the default solver's CPU on the search deck and gave VO equal to 1e-10 V. At tt the ``cal``, ``dac`` (8 seeds), ``startup``, ``wake``, ``recovery``, ``decision``, ``ground``, ``pin`` and ``powerdown`` figures were unchanged. The ``dac`` deck keeps the default solver, because KLU lost the planted DAC fault's operating point, and ``sense`` and ``loop`` keep it for ``.noise`` and ``.ac``. ``make test`` runs the tests beside the flow and the sign-off runs.
     - The CI run of 2026-12-24 on a clean clone, with both pairs in every ``cal`` run: 1503 s of wall time on this 8-core machine, within the 30 minutes. An earlier CI run of the same design took 1697 s while the machine also built another clone's layouts.
   * - S3
     - Switches of W=4 and W=8 at L=0.35 reached 2.30 kΩ at 0.9 V at ss, −20 °C, 1.62 V, over the 2 kΩ that the noise budget takes, and the cold emitter sits at 0.80 V.
     - minor
     - W=6 and W=12: 1.50 kΩ extracted at ss_cold. The off gates leak about 1 to 3 pA into the selected emitter, so L stays 0.35.
     - Own row ``mux_ron`` in ``signoff/vr_mux.toml``: 0.532, 1.503 and 0.371 kΩ at tt, ss_cold and ff_hot, extracted. ``isolation``.
   * - S4
     - The design left out pair 2's hot ground current, its model agreement and the block benches that instance vr_ota with its sources.
     - minor
     - ``sensorbench::common`` feeds 4.47 mA through 0.4 Ω to VSS_HOT2 as to VSS_HOT. The model has a second thermal node and SEL. ``ota``, ``ota_gain``, ``recovery``, ``startup`` and ``wake`` instance vr_mux where they need the emitter sources.
     - Own rows ``ground2`` and ``model_agreement2``. The ``ota_gain`` row of ``signoff/vr_ota.toml`` (41.6, 43.3 and 36.2 at three corners, as before the change).
   * - S5
     - The buffered select was to be called SELB, which reads as a complement of a non-inverting buffer's output.
     - minor
     - The net is SELECT.
     - Reading ``design/vr_sensor.spice``.
   * - 41
     - The plan's self-test loads the calibrated code plus 8. Eight codes of 0.11 to 0.15 V drive VOUT to 0.16 to 0.20 V at tt, ss_cold and ff_hot, below its linear range (0.35 V at the low end), where the step of −0.68 to −0.70 V hardly depends on the chain gain, so gain errors of −32 % and +100 % read alike.
     - serious
     - The self-test loads the code plus 2 and the code minus 2 and takes the difference of the two readings, 4·A·LSB. VOUT stays between about 0.47 and 1.27 V, and the four codes average the DAC's step errors.
     - Operating points at the calibrated code plus −8 to +8 in a copy of the ``sense`` deck at three corners. Rows ``selftest_step``, ``selftest_step2`` and their seeded rows. ``sense`` at the six crossings (``make crossings``).
   * - 42
     - The plan's supply budget of 43 µA at typical holds at the nominal code only. The search's average current depends on where its trials put VO: 42.18 µA at code +2, where most trials sit at the floor, and 45.3 µA at code −6 (the planted fault ``gain_source_long`` at tt), where most sit at the ceiling and the gain stage's load takes 1.5 V. With the code held the sensor draws 44.2 µA at tt. Mismatch moves a good part's code from −11 to +9.
     - minor
     - Not mended. The specification's 350 µW holds with a wide margin (81 µW). The own row ``supply_current`` keeps the plan's budget at the nominal code, and the shortfall is listed in ``signoff/pending``.
     - ``cal`` at tt, good and with the planted fault. The ``sense`` bench's ``idd_ua`` at the corners and crossings.
     - The self-test's window can't separate a chain-gain fault from a good part at every corner. The good step spans a factor of about 1.5 over the corners and the crossings, so a gain error of −34 % is caught only at ss_cold and one of +44 % only at tt.
     - serious
     - The window is set from every corner, seed and crossing, and the datasheet says which gain errors it catches at each corner. It also gives the self-test's other use: mode RF's VOUT change over a quarter of the step reads the hot block's drop in codes, which does not depend on the chain gain.
     - Rows ``selftest_step``, ``selftest_step2`` and their seeded rows. The campaign's record lists the defects that only the self-test flags.
   * - D2
     - With the code plus 3, VOUT reaches 0.347 V on slow transistors at 85 °C and 1.98 V, at the low end of its linear range, and at ff_hot a +44 % gain fault moves the step by only 12 %.
     - serious
     - The two-sided step of row 41.
     - ``sense`` at the six crossings (``make crossings``).
   * - D3
     - A 1 Ω short from VDD to VSS leaves the code, VOUT and the self-test as in the good part while the supply carries 1.8 A, and the campaign's harm rules would have called it harmless.
     - serious
     - A defect is harmful when the supply power exceeds the specification's 350 µW or the sensitivity leaves 0.5 to 2.0 V/°C, and the tester's supply current with the code held is a fourth test. Its window of 20 to 190 µA lies below 350 µW at 1.8 V and above every good part's reading (36 to 133 µA at the corners and crossings), which includes operating points with the comparator's latch at its metastable point.
     - ``tests/defects.test`` (each harm and each flag on both sides of its limit). The campaign's record.
   * - D4
     - The campaign held the hot block's current on in both searches, where the tester calibrates with the hot block off and then on. A short from the hot pnp's base to its collector then read 9 codes for 1 °C and passed, while the tester's order gives no step at all.
     - serious
     - Mode DC-TS searches with the hot blocks off, and mode DC-TS-CUT with 4.47 mA and 0.97 °C on the pair's hot block. The hot block's ground error for 0.71 mA is a harm against the 0.015 °C own row.
     - The campaign's record (the hot pnp's base-to-collector short, ``xq_hot_short001``, reads no code step and is flagged by DC-TS-CUT).
   * - D5
     - A DC-TS-CUT window of 6 to 12 codes is narrower than a tester can set, since the paper's hot blocks dissipate 6.05 to 11 mW, which is 5 to 13 codes.
     - serious
     - The campaign's window is 5 to 13 codes at 0.97 °C.
     - ``tests/defects.test``.
   * - D6
     - The defect list took shorts only across device terminals, so bridges between neighbouring wires, among them the two emitters of a pair, were missing.
     - serious
     - Every pair of nets that extraction couples by at least 1 fF and no device terminal pair joins gets a 1 Ω bridge.
     - ``tests/defects.test`` (a coupling above and one below 1 fF). The campaign's record.
   * - D7
     - vr_gain's clamps are off at both DC points, so their defects could only show in a search, which the DC mode does not run.
     - serious
     - Every defect of vr_comp, vr_bias and vr_gain and every open capacitor plate that the DC mode leaves unflagged is also calibrated in a transient from the supply ramp with the logic.
     - The campaign's record.
   * - D8
     - The design estimated 500 to 700 defects and 30 to 45 minutes, against about 940 by count.
     - minor
     - The list merges duplicates (row D9) to 1015 defects, and the transient runs only where the DC mode flags nothing.
     - ``make defects`` on 2026-12-24: 111 minutes on this 8-core machine, with a few other runs beside it for part of the time.
   * - D9
     - Parallel fingers are extracted with drain and source swapped, shorts between top-level nets recur in several cells, and the segments of a resistor chain would each carry the same open.
     - minor
     - A drain or source open is keyed by its two nets in either order, shorts are kept once for each pair of top-level nets, and the segments of a chain and the devices of a DAC stack share one open.
     - ``tests/defects.test``.
   * - D10
     - The VOUT window of mode DC-TS was justified by half a code step (0.08 V), while a good part can sit 0.13 V from VREF on the widest DAC step at the slow hot crossing, and the datasheet's mode DC-TS read only the code.
     - minor
     - The window stays 0.15 V, with the 0.13 V bound as its reason, and the datasheet's mode DC-TS reads VOUT too.
     - Reading the datasheet.
   * - D11
     - A separate self-test bench over 8 seeds would double its runs in the planted fault's rerun, and the fault would be caught at one corner only.
     - minor
     - ``sense`` prints the step for the nominal rows, at which the planted fault ``gain_source_long`` is aimed. The seeded rows read the step at the code of every ``cal`` run, so they add four operating points to each run and no run of their own.
     - The CI run.
