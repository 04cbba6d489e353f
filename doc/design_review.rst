Design review
=============

The plan of record was reviewed before design work started by reading and arithmetic, with no
simulation. The findings are kept here with the test or run that now covers each one. A finding
whose cover is not built yet names the part that will cover it, and its rows stay on
``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pull-down can only advance a falling edge, so lock needs 0 < e < Dtau1. A spread of
       ±7.8 ps about the set-point left e negative or far too large, and the sign of e was
       written both ways.
     - serious
     - e is positive for a slow ring in every file. The loop regulates e to 3.5 ps at a TDC code
       boundary and Dtau1 must be at least 12 ps.
     - ``tests/test_rtl.py`` (a slow reading gives a positive reading at every set-point and lowers
       the fine code), the loop bench's ``e_min_ps`` and ``e_max_ps`` at tt, and the injection
       bench's ``dtau1_ps`` row at every corner. See DR-12 for where e* now sits.
   * - DR-2
     - A /16 count sampled on the reference aliases above 2 GHz, and a sample during a carry reads
       a wrong count.
     - serious
     - A reference window retimed onto a ring edge gates the divider, and the count is read one
       cycle after the window closes.
     - Divider bench in cal16 (``cal16_ok``), and the logic bench, whose band search counts the
       gated /16 output at N = 13, 16 and 19 for the tt, ss and ff parameter sets.
   * - DR-3
     - Binary search with the fine code at mid-scale leaves targets out of fine reach, and FLL had
       no exit.
     - serious
     - Count the neighbouring band and keep the nearer; a fine rail moves band; repeated misses end
       in cal_fail.
     - Logic bench cases ``band_step_0`` to ``band_step_4`` (target moved across one band step)
       and ``fll_one_count_fast``/``fll_one_count_slow``, for the tt, ss and ff parameter sets.
   * - DR-4
     - A target above the top band ended the search at an unmeasured band and hung the sequencer.
     - serious
     - An end band is counted once more at its far fine rail, and cal_fail is decided from it.
     - Logic bench cases ``above_top_band`` and ``below_bottom_band``, which must end in a
       flagged cal_fail (``cal_fail_flagged``), and the cold starts at N = 19.
   * - DR-5
     - Restarting the divider on a reference edge marks the wrong cycle for half the start phases,
       so the TDC saturates.
     - serious
     - The divider is restarted from an injected edge after the pull-in, with the FTL held.
     - The loop bench at tt restarts the divider from an injected edge (``div_rst`` retimed on
       ``pulse_copy``), then prints ``count_errors`` (cycles without exactly one divided edge) and
       must lock. The sweep of start phases waits for the logic bench.
   * - DR-6
     - With the replica stage in the start path, zero error read 10 LSB below the TDC range.
     - serious
     - The replica of a ring stage is in the stop path and the code boundary is centred on e*.
     - TDC bench prints ``setpoint_ps`` and ``setpoint_error_ps`` (own row, every corner):
       -0.18, +1.28 and -1.52 ps at tt, ss and ff before the trim, so the row is pending until the
       trim in LOCKED is built. The bench also prints ``hysteresis_ps`` (1.1 to 2.2 ps).
   * - DR-7
     - The TDC LSB spread times the trim residual exceeds the bandwidth window.
     - serious
     - Taps loaded by scaled copies of the coarse bank, a 5-bit gain mantissa, and the capture
       latency in the loop equations.
     - TDC bench prints ``lsb_over_stage``, and the model's ``ftl_bw_mhz`` at every corner and
       N shows the spread that remains (3.0 to 6.5 MHz, ``doc/model.md``).
   * - DR-8
     - FLL aimed at zero error, the edge of the one-sided lock range.
     - serious
     - FLL aims at e* slow with 128-cycle windows. See RV-7 for the revised aim.
     - Logic bench cold starts from 8 ring phases at N = 13, 16 and 19, and the model's
       ``cold_lock_us`` at every corner and N.
   * - DR-9
     - A write of N while locked needs a band beyond the old fine reach.
     - serious
     - A write to the divide ratio restarts from band search with injection off.
     - Logic bench case ``write_n_while_locked``.
   * - DR-10
     - A 2.5 GHz low end at tt puts fmin above 3.2 GHz at ff, and the ss coarse step leaves about
       9 % of overlap.
     - serious
     - A lower low end and a fine span of at least 1.8 coarse steps, confirmed on a ring bench at
       every corner and at 0 and 105 °C before the banks were sized.
     - The ring runs in ``doc/dco.md`` and the DCO bench rows range_low, range_high and
       band_overlap at 0 and 105 °C at every corner.
   * - DR-11
     - Jitter-transfer peaking reaches 1.9 dB when the injection strength b falls to 0.7.
     - moderate
     - g centred at 0.09 and b of at least 0.95.
     - Injection bench ``injection_strength`` (own row, out of reach, see DR-13) and the model's
       ``jtf_peaking_db`` at every corner and N, with the measured b.

Findings from simulation
------------------------

These came from block and loop runs after the plan was fixed. Each changed the design, and the
plan's text was not edited.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The plan took the pulse's advance A(e) to equal e. The injection bench measures A at about
       8 ps for e = 3.5 ps at every corner, because the pulse pulls p1 down much faster than the
       ring does. In lock the ring loses exactly A each reference cycle, so the planned set-point
       left an 8 ps sawtooth and a spur of -30.4 dBc on transistors at tt.
     - serious
     - The logic holds e on a programmable TDC code boundary (register SETPOINT). The boundary
       between codes 1 and 2 puts e* near -3.5 ps, where A is about 4.5 ps. e is still measured
       against the pulse at half supply, so a regulated e below zero is expected. The pulse still
       advances the ring down to e of about -10 ps (A = 2 ps).
     - Loop bench ``spur_dbc`` and ``e_min_ps``/``e_max_ps`` at tt; TDC bench ``setpoint_ps`` of
       the 1|2 boundary against -3.5 ps.
   * - DR-13
     - The injection strength b, the slope of A(e) near the set-point, is 0.58 to 0.60 at every
       corner against the 0.95 that DR-11 asks. Near the set-point the stage's own pull-down
       shares the edge with the injector, and a larger injector raises b slowly (0.75 at four
       times the fins) while it raises A.
     - serious
     - The FTL's gain acts as g/b, so KI is set for b measured at the set-point (RV-1) and the
       model carries the fitted A(e). Three attempts and an ideal pull-down show 0.95 out of reach
       for one injected node (``doc/attempts``).
     - Injection bench ``injection_strength`` (out of reach, printed unmet), ``b_setpoint`` at
       every corner, and the model rows at every corner and N.
   * - DR-14
     - The routed logic missed setup by 1.4 ns at the kit's slow corner. The TDC word is captured
       on the falling edge, and the FTL's arithmetic had only the 2 ns to the next rising edge.
     - serious
     - The reading is registered on a rising edge before the FTL and the set-point trim, so the
       fine code moves two reference cycles after its pulse instead of one. The model's loop
       equations carry the extra cycle, and GAIN_TARGET went from 1260 to 1050 to take back the
       16 % of bandwidth that it adds.
     - Flow bench ``setup_slack_ns`` (+0.103 ns at the slow corner), the model bench's
       ``ftl_bw_mhz`` and ``jtf_peaking_db`` at every corner and N, and ``tests/test_model.py``.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, raised five cases. Each
case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Status
     - Covered by
   * - 1
     - The 25-cycle pull-in is too short from many starting phases. A pulse that lands while p1
       is low does nothing, and a ring left 3.5 ps slow drifts over up to half a period before
       the pulse meets a falling edge (31 cycles at N = 13, 99 if FLL exits one count off), so a
       good chip can end in cal_fail.
     - Fixed in the sequencer. INJ holds the fine code so the ring runs 7 ps a cycle slow for
       PULLIN pulses (60 by default) before the divider restarts (RV-7).
     - Logic bench cold starts from 8 ring phases at N = 13, 16 and 19, and the model's
       ``cold_lock_us`` (worst of 8 ring phases) at every corner and N.
   * - 2
     - 15 mV of threshold mismatch moves the TDC set-point by about 3.4 ps at 3 sigma, over twice
       its budget, and nothing trims it.
     - Fixed by the 6-bit start-delay trim DAC ``d`` (about 0.44 ps a step, ±14 ps) and the
       skip-pulse trim in LOCKED (RV-3, RV-4). The five-bit DAC of the plan reached only ±7 ps.
     - Logic bench trim cases (RV-3). The mismatch bench (20 seeds of 15 mV at tt) gives the
       set-point's spread before and after the trim: 13.6 ps and 0.40 ps at 3 sigma, with every
       seed in range, and 10.1 and 0.33 ps on seeds 21 to 40 (``doc/tdc.md``).
   * - 3
     - In lock the TDC acts as a comparator, so the FTL's gain, and its bandwidth, are far above
       the plan's linear figure.
     - Fixed by the dither DAC u (RV-2), which spans 7/8 of an LSB in 8 steps, and lock judged on
       the mean reading of each dither period (RV-8).
     - The model's ``ftl_bw_mhz``, measured with a stimulus well below one LSB, at every corner
       and N. The dither DAC's span is the TDC bench's ``dither_span_lsb``.
   * - 4
     - The divider's count format is undefined, and no transistor run covers calibration counting
       or N other than 16.
     - Fixed in the divider. q counts up from 15 after reset, win rises as q goes from 14 to 15,
       and the edges since reset are 16 k + ((q + 1) mod 16) (``doc/divider.md``). The logic that
       reads q for calibration comes with band search.
     - Divider bench at every corner: ``ndiv_errors`` for N = 13 to 19, ``cal16_ok`` (two gated
       cal16 windows with freezes), ``fmax_ok`` (N = 8 to 31 at the corner's fastest clock).
   * - 5
     - The model-agreement row fits b to the same response it checks, and hardly sees the FTL.
     - Fixed in the loop bench. b comes from the injection fit, the transistor run makes a phase
       step and a frequency step, and the larger error is reported.
     - Loop bench ``model_error_pct`` at every corner (``doc/loop.md``).

Review of the revised plan
--------------------------

After the first loop locked on transistors, the plan was revised: the set-point moved to the
1|2 TDC boundary, KI was set for the measured b, a start-delay DAC pair was added for dither and
trim, the pull-in was lengthened and CI's loop moved to the two runs. A reading of the revision
against the measured figures, by arithmetic only, raised eight findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - b measured near e = +3.5 ps (0.57 to 0.60) is not b at the new set-point (0.44 to 0.47),
       so a g of 0.054 runs the loop at 6.9 MHz.
     - serious
     - b is measured at the set-point, and g is centred at 0.036 within ±12 %.
     - Injection bench ``b_setpoint`` at every corner (0.465 tt, 0.441 ss, 0.473 ff) and at
       N = 13 and 19 at tt. The model's ``ftl_bw_mhz`` at every corner and N.
   * - RV-2
     - One 4-bit DAC cannot carry both a one-LSB dither and a ±5 ps trim.
     - serious
     - A 5-bit trim DAC of about 0.5 ps steps and a 3-bit dither DAC at one eighth of a tap unit.
     - TDC bench ``trim_step_ps``, ``dither_span_lsb`` at every corner and at N = 13 and 19 at tt.
   * - RV-3
     - A trim by counting the free-running ring resolves one fine code, 1.45 ps of A.
     - serious
     - The trim measures A with injection on by skipping a pulse.
     - Logic bench cases ``trim_setpoint_late`` (a set-point 4 ps late is brought back within one
       trim step at tt, ss and ff, with LOCKED held and the trim settled) and
       ``trim_out_of_range`` (trim_fail set, ``d`` parked at 0, lock held), and ``tb_trim`` in
       ``tests/test_rtl.py`` (``doc/ctrl.md``).
   * - RV-4
     - A count with injection off drops lock for 4 us and turns cold start into 7.4 to 8.2 us.
     - serious
     - The trim runs in LOCKED with lock held, outside cold start.
     - The trim's first skip comes 4 dither periods after LOCKED, after the model's
       ``cold_lock_us`` ends. The logic bench's trim cases fail on any cycle out of LOCKED.
   * - RV-5
     - A spur taken over the stepped cycles reads 0.6 ps of mean A too high.
     - serious
     - The transistor run starts in lock with a whole undisturbed dither period for spur, power,
       count and sign, then the two steps.
     - Loop bench ``spur_dbc`` and ``model_error_pct`` at every corner (``doc/loop.md``).
   * - RV-6
     - CI's CPU passes 100 minutes with sweeps over N and mismatch seeds at every corner.
     - moderate
     - Sweeps over N and seeds run at tt only, on the shortest deck.
     - ``make test`` prints the CPU seconds of every bench run and their total.
   * - RV-7
     - FLL aimed at a fast ring once e* is -3.5 ps, so pull-in from the worst phase at N = 13
       took about 130 cycles.
     - moderate
     - FLL aims at the ring running A(e*) slow, and INJ holds +7 ps a cycle.
     - Logic bench cold starts from 8 ring phases at N = 13, 16 and 19 (2.5 to 3.2 us).
   * - RV-8
     - With dither on, one excursion reads 3 codes and restarts a 32-cycle lock count.
     - moderate
     - Lock is judged on the mean reading of each 8-cycle dither period.
     - Logic bench cold starts and the model's ``cold_lock_us``.

Review of the multiphase injection mode
---------------------------------------

The multiphase mode changes the architecture, so it was reviewed by reading and arithmetic against
the specification, the plan and the mode's own netlists and leaf cells, before its loop run. The
review worked each case with the plan's A(e) for one injector and each later pulse seeing the
error that the pulses before it left.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MP-1
     - The reviewed netlist had the mode's block unconnected in the core, with no register, port
       or buffer on its mode input, so no loop, spur or power figure saw its loads.
     - serious
     - ``inject_multi`` is placed in ``ringinject`` beside ``pulse_gen``, with INJ_MODE (0x74) in
       the logic and ``injml`` through a kit buffer like the other codes.
     - ``tb_inj_mode`` in ``tests/test_rtl.py``. Every transistor bench of CI now carries the four
       idle drains and the replica line, and the DCO range rows hold with them (fmax 4.874 GHz at
       ss 105 °C, fmin 3.044 GHz at ff 0 °C, dco bench).
   * - MP-2
     - Each later pulse lands on a ring already pulled ahead by the pulses before it, so the
       total advance at e = +53 ps is about 1.7 times one pulse's, far from the five times of the
       reference's section on progressive multiphase injection.
     - serious
     - The five-times figure is not claimed. The dco bench prints the measured range and its
       ratio to five times the single-node theory.
     - dco bench ``lock_range_multi_mhz``: 2.25 times the single-node range at tt and 2.33 at ff,
       1.08 at ss, 0.25 to 0.44 of five times the theory (``doc/dco.md``).
   * - MP-3
     - At e* = -3.5 ps the five pulses advance the ring by 8.6 to 10.9 ps, so a loop that holds
       that A pays a spur of -29 to -27 dBc.
     - serious
     - The set-point trim targets A, not e, so in this mode it moves the TDC boundary about 9 ps
       lower, where A is 4.45 ps again. The six-bit trim has the range for it (d = 10 at tt
       against 31 in the default mode).
     - Injection bench (A(e*) 9.2 to 11.0 ps, b about 0.52 where A is 4.45 ps) and
       ``make loop-multi`` at tt, run at d = 10: spur -33.9 dBc.
   * - MP-4
     - The combined b of 0.74 or more halves g/b, so the FTL's bandwidth falls below 3 MHz with the
       KI of the default mode.
     - moderate
     - Not fixed. The mode has no KI of its own yet. Where the trim holds A at 4.45 ps, b is
       about 0.52 and the shortfall is much smaller.
     - ``make loop-multi``: the frequency step was not pulled back within its 10 cycles, so the
       run printed locked 0 (``doc/failures.md``).
   * - MP-5
     - Turning the mode on in LOCKED moves e about 6 ps, so the dithered readings saturate and
       the sequencer returns to FLL.
     - moderate
     - Not fixed. The mode is written while the loop is parked or before a calibration, as
       ``doc/ctrl.md`` says; a write in LOCKED is not handled.
     - No case in the logic bench yet.

Review of the loop as built
---------------------------

Once every block, the logic, the model, the flow and the multiphase mode were built, the design
was read against its own runs (the clean-clone run of commit e7565a4), and the plan was revised
and read once more. These are the findings that the lock rows, the logic bench and the loop's
comparison with the model depend on.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LB-6
     - The FTL registered its reading on a rising edge, so the fine code moved two reference
       cycles after its pulse, and the run in lock no longer turned a frequency step back inside
       its window at tt and ss.
     - serious
     - The FTL works out the next integrator and code for each of the nine TDC counts in the cycle
       after each rising edge, and only the count and a 9:1 select follow the falling-edge
       capture. GAIN_TARGET is back at 1260 for one cycle, and the model's z-domain check
       carries one cycle.
     - Flow bench: setup +0.296 ns at slow, +0.912 ns at fast, hold +0.052 and +0.022 ns, no
       routing violation (layout, commit 7c46c78). Loop bench at tt, ss and ff.
   * - LB-8
     - With two cycles of latency the skip's jump was read at a fixed place in the fine code's
       period-2 orbit, and trim_setpoint_late ended 1.03 ps off at ss against one trim step.
     - serious
     - The trim reads (e2 - e1) - (e1 - e0) with the FTL held over both cycles, all three
       readings on the trim's own dither code, and keeps the nearer of the two codes where a
       decision turns back.
     - Logic bench trim cases: +0.03, -0.07 and -0.10 ps at tt, ss and ff (RTL, commit d9299d6).
   * - LB-9
     - The logic bench printed the KI that gain normalisation set but never checked it, so a
       copy with KI doubled passed every case.
     - serious
     - Every cold start checks the FTL's integrator step against K N / (16 D) from the model's
       Kfine within 5 % (-1.3 to +2.1 % on the clean tree).
     - Planted fault ``logic_ki_shift`` (the FTL's shift one short), caught by ``logic_bench``
       with 114 failing cases.
   * - LB-10
     - ce, cal16 and c were decoded from the binary state, so a state change could pulse ce and
       let the divider count extra cycles.
     - moderate
     - ce, cal16 and c are flops set from the sequencer's next state.
     - ``rtl/sequencer.sv`` and ``rtl/ctrl.sv`` read for a path from the state register to the
       three outputs without a flop (none); logic bench band search at tt, ss and ff.
   * - R3-4
     - Averaged over eight dither steps, the reading resolves A to LSB/8, and a trim step moves A
       by about 0.24 ps, so the trim could stop about 0.9 ps from its target.
     - serious
     - The double difference and one cycle of latency came first. The one-step bound is kept,
       and the 16-step dither was not needed.
     - Logic bench trim cases at tt, ss and ff, each within one trim step.
   * - LB-1
     - Each coarse-bank plate floated while its switch was off, so at ss the ring was still
       slowing down when the loop bench took its lock code and e sat about 1.7 ps above e*.
     - serious
     - Each plate is held by two equal resistors scaled as 1/C, to vdd and to vring, behind a
       PMOS gated by the bit, for a time constant of 2.1 to 4.4 ns. Held to vdd alone the drift
       grew tenfold (``doc/failures.md``).
     - DCO bench ``band_drift_ps``: 0.07 to 0.85 ps a cycle, over 0.1 ps except at tt 105 °C,
       so ``band_drift`` stays pending. Loop bench at ss: ``quiet_slip_error_ps`` -0.09 ps and
       e at -4.7 to -4.6 ps (run build/runs/rc_ss).
   * - R3-5
     - One hold size for every bit breaks the 31 to 32 carry, and a plate held to vss turns its
       own switch on.
     - serious
     - Sized as 1/C a bit, held to the rails above ground, and every count window opens at least
       7 reference cycles (28 ns, 6.3 of the longest time constant) after a band change.
     - DCO bench carry steps (5.254 against 5.238 ps at tt 0 °C) and ``band_overlap``; logic bench
       band search at tt, ss and ff.
   * - LB-12, R3-6
     - model_error_pct was set by whole fine-code events, and aligning the model on the quiet
       period would have hidden LB-1.
     - serious
     - The model keeps its block fits and takes only state from the transistor run. A 12 ps
       phase step and a frequency step of six fine codes. The bench prints the quiet period's
       slip and boundary against the fits as rows ``quiet_slip`` and ``quiet_boundary``.
     - Loop bench at tt, ss and ff (runs build/runs/rc_*): phase step 1.3 to 2.5 %, frequency
       step 19.4 to 23.2 %, so ``model_agreement`` stays pending. ``quiet_boundary`` misses at ff
       (0.63 ps) and is not printed at tt. Both come from the dither DAC's memory of its last
       code, which the loop bench shows as ``quiet_dither_deviation_ps`` (0.94 ps at ff, 0.65 ps
       at tt, runs qb1_ff and qb1_tt of commit 298f9f2), so both stay pending.
   * - LB-13, R3-1
     - The run in lock preset KI from a bench constant and its trim code from a typed table, and
       the frequency-step rule passed with no step at all in some start states.
     - serious
     - KI from GAIN_TARGET through the logic's gain arithmetic (``ringinject/gain.py``), the trim
       code from the bench's own TDC fit, the fine code from a free run of the core, 8 quiet
       cycles, and the frequency step judged on the integrator over 12 cycles. The idle
       multiphase line is replaced by its loads.
     - Loop bench: locked 1 at tt, ss and ff, 852 to 967 CPU s a corner (runs build/runs/rc_*).
   * - LB-2, R3-2
     - No FinFET carried junctions, and with them the DCO as sized fell to 3.93 GHz at ss, 105 °C.
     - serious
     - ASEJ, ADEJ, PSEJ and PDEJ written a fin from one geometry (7 nm fin, 27 nm source and
       drain, 34.1 aF a fin at 0 V, ``doc/junctions.md``) on every own FinFET. The coarse
       capacitors grew 6.4 to 9.5 % and the fixed load fell from 93 + 93 to 49 + 49 fins.
     - ``tests/test_junctions.py``. DCO bench at tt, ss and ff, both temperatures: fmax 5.118 GHz
       at ss, 105 °C, fmin 3.149 GHz at ff, 0 °C, overlap at least 17.30 %, normalised fine gain
       0.937 to 1.041 (schematic, runs dco_final_ss, dco_settle_tt and dco_settle_ff of branch
       i14-dco). ``band_drift`` rose to 2.2 to 13.9 ps and stays pending.
   * - LB-3
     - The dither DAC's units were not copies of the tap unit, so its span moved from 0.64 to
       0.96 LSB over the corners, and a bit turned off remembered its code.
     - moderate
     - Whole tap units (1, 2 and 4) switched through source and drain, their bank copies behind
       pass gates, on a node that holds 28 more units, with a receiver of its own.
     - TDC bench rows ``dither_span`` (0.867, 0.936 and 0.826 LSB at tt, ss and ff) and
       ``dither_span_n13``, ``dither_span_n19`` (0.834, 0.902 at tt), and its figure
       ``dither_memory_ps`` (-0.002 to -0.005 ps) (schematic, runs i14_tdc_tt, _ss and _ff of
       branch i14-tdc).
   * - LB-4
     - The pulse width came from a resistor into a gate, 34.42 ps at the ss_fast_rc crossing.
     - moderate
     - The pulse ends after two ring-stage replicas on the ring's coarse code, loaded as a ring
       node, and a skewed inverter.
     - Injection bench ``pulse_width`` 43.6, 44.4 and 43.0 ps at tt, ss and ff, with
       ``pulse_width_n13`` 51.9 ps and ``pulse_width_n19`` 37.8 ps at tt; 42.5 to 45.4 ps at the
       four crossings (schematic, runs pw_inj_* and pwcross_* of branch i14-pulse). Planted fault
       ``pulse_width``.
   * - LB-5
     - The TDC bench left t[7:0] unloaded, the divider's fmax ran from a full-swing buffer, and
       the natural-period deck drove injml only behind a condition.
     - moderate
     - t[7:0] drive the core's kit buffers and wire, the divider's fmax run is clocked from p4 of
       the DCO's own headed stages at the top band plus 10 %, and the natural-period deck drives
       every ctrl input of the core and fails when the two lists differ.
     - TDC bench at tt, ss and ff. Divider bench at tt, ss and ff, clock 7.9, 6.6 and 9.8 GHz,
       every row met (runs div_head_* of branch i14-loads). ``tests/test_loop_bench.py``.
   * - JT-1
     - The documented peaking is the injected edge's at the trimmed set-point; later edges in a
       cycle, and b before the trim, peak higher.
     - minor
     - The README and the loop model page say so.
     - No run: documents only.
