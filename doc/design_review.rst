Design review
=============

The plan was read against the specification by reviewers who had no part in it, by hand calculation
only. Each finding below gives the failing case, its severity, the fix that went into the plan and the
test or run that covers it. A test marked *not built* comes with a later part of the design, and its
part, with the rule it must hold, stands on the pending list in ``signoff/pending`` until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - At N = 9, k = 254 the divider edge moves about 2 ns either side of the reference edge, so an
       equal-count lock rule sampled on that edge sees unequal windows half the time and lock takes
       about 26 us, then drops.
     - Blocks the lock time
     - Both edge counts are sampled on the reference's falling edge. Lock is declared when the running
       difference stays within one count for four windows, and a difference of two is a slip.
     - The ``logic`` bench's lock case (``tests/cases/logic/b_lock.toml``): each divider edge placed
       from the modulator's own ratio, N = 8, 9 and 10 with k = 0, 1, 6, 254 and 508, three start
       phases, lock held for 10 000 cycles with no loss event, and a swallowed divider edge and a 1%
       frequency push, each of which must drop lock. The design notes of the controller record why a
       swallowed edge needed a loss rule stricter than a difference of two.
   * - DR-2
     - With R high and hot and C high, the first filter gave 44 degrees of phase margin, and the ring's
       0.2 pF control input on C3 took it to about 40 degrees.
     - Blocks the phase margin
     - The pump's unit current is vref over a res_high_po resistor, so Icp R1 holds over the resistor
       corner. The filter became R1 7.5 kOhm, C1 61 pF, C2 1.9 pF, R3 17.5 kOhm, C3 0.57 pF with the
       ring's input included.
     - The ``model`` bench's ``phase_margin`` row at every corner, worst over N = 8, 9 and 10 at the code
       the trim picks, with the filter fitted to its AC impedance and the ring's control-input
       capacitance measured at the corner.
   * - DR-3
     - The modulator updates the ratio 2.5 to 7.5 ns before the next divider edge, while the chain reads
       its bits one cell at a time, so bits of two ratios mix.
     - Blocks lock and settling at k other than 0
     - A 4-bit ratio register inside the divider, clocked by the divider's own output edge.
     - The ``divider`` bench drives the transistor divider with the modulator's ratio stream at N = 8,
       k = 1 and 254, with the update on a reference-derived edge 0.4 to 4.9 ns before the divider's
       edge, and counts every output period (``divider.ratio_errors``). CI runs 100 cycles at each k,
       because 2000 cycles take about 85 minutes a corner. The 1000-cycle run at each k is the make
       target ``divider-stream``.
   * - DR-4
     - With 3% band overlap the search could keep a band that cannot reach its target, pinning v(ctrl)
       at the window's edge.
     - Blocks lock at some N and k
     - One more count of the neighbouring band, keeping the nearer, and a reach rule on every band.
     - The ring bench prints the reach margin (``ring.reach_margin_pct``). The ``logic`` bench applies
       the search rule to all 1019 (N, k) on band tables at the worst allowed reach and at a 13% step,
       and runs the RTL on a table with a target in the gap (``tests/cases/logic/c_search_gap.toml``).
   * - DR-5
     - The trim could not hold the loop gain within 10%, and a 5-bit code wrapped.
     - Blocks the phase margin
     - Both edges of the prescaler output are counted, the pump DAC has 6 bits in 1.25 uA steps, and a
       code outside 1 to 63 is a failed calibration.
     - ``tests/test_calibration.py`` tests the code arithmetic at the range's ends, overflow included.
       The controller's Icarus bench ``tests/ctrl/tb_arith.sv`` checks the RTL's arithmetic against the
       plain formulas, and the ``logic`` bench checks that every band and code the RTL picks equals
       those of ``txpll.calibration`` for the same counts. It also trims through the RTL at 250 and 600 MHz/V, N = 8 and 10, several start phases
       (``tests/cases/logic/d_trim.toml``), and prints the trimmed gain error.
   * - DR-6
     - Modulator quantisation jitter was budgeted at half its value.
     - Degrades the jitter margin
     - Budget of 12.6 ps quantisation, ring 7 ps, pump and filter 4 ps, 15 ps in all.
     - The ``model`` bench's ``jitter`` row at every corner, N = 8 and k = 254, each term printed, the
       quantisation term from the bit-exact modulator sequence through the fitted loop.
   * - DR-7
     - Dropping enable cleared N and k, so a write before enable was lost.
     - Blocks the lock time for most rates
     - A separate logic reset, and registers that keep their values across enable.
     - The ``logic`` bench's monitor case writes N and k with enable low, then enables, and the monitor
       reads the written rate. Its reset case is the ``reset_test`` row.
   * - DR-8
     - The restart count never cleared, so four recoverable losses of lock hours apart left the loop
       open.
     - Field failure
     - The count clears once lock has held for one monitor window.
     - The ``logic`` bench's monitor case forces four losses of lock a window apart (each relocks, and
       cal_fail stays low), and its impossible-target case gives cal_fail after exactly three tries.
   * - DR-9
     - With 3% pump mismatch the fractional spur is about -50 dBc at small k, while k = 254 alone passes.
     - Stretch row
     - Pump mismatch at most 1% over the lock window.
     - The ``fracspur`` bench (stretch row ``frac_spur``): ten mismatch samples at tt, each fitting the
       model to that sample's measured detector and pump charge curve, taken through the pump bench's
       own decks, and to the ring's gain that it measures, over k = 1 to 20, 254 and 489 to 508. The
       pump's mismatch now stays under 1%, but the charge curve's step at zero phase error puts the spur
       at -32.0 dBc, so the row is missed and stands on the pending list (``frac_spur``,
       ``pfd_linearity``).
   * - DR-10
     - The lock-time table did not add up.
     - Cosmetic
     - Table redone, 15.8 us in all.
     - The ``model`` bench's ``lock_time`` row, from the RTL sequencer run around the model fitted at
       each corner (13.85 to 14.17 us in the sequencer's fixed steps, each lock then held for 2000
       cycles).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - With the extension bypassing the third 2/3 cell for ratios 4 to 7, a divide by 7 leaves that cell
       mid-cycle and a following 8 divides by 4. Fixed ratios and integer loops pass.
     - Blocks lock at k other than 0
     - The third cell is held in its start-of-cycle state while ratio bit 3 is low, and the output is
       taken from a node that is never bypassed.
     - The ``divider`` bench runs every ordered pair of ratios 5 to 14 on transistors
       (``divider.pair_errors``).
   * - R2-2
     - The ratio has 2.5 ns from the reference's falling edge to the divider, and no timing check covers
       that path.
     - Blocks lock at the slow corner
     - The ratio port is driven straight from falling-edge flip-flops.
     - The RTL drives the ratio from its flip-flops. The constraint on that path in the flow is not
       built (``ratio_timing`` on the pending list).
   * - R2-3
     - An acquisition that never locks is neither retried nor reported, because a code inside 1 to 63
       counts as a good calibration.
     - Field failure
     - A time-out after filter release counts as a failed calibration, and the running difference is
       cleared when lock detection starts.
     - The ``logic`` bench's time-out case forces a wrong band once, and the loop relocks on the retry
       (``tests/cases/logic/h_timeout.toml``).

Findings of the review of the first loop
----------------------------------------

The first closed loop (every analog block as a schematic, the modulator through d_cosim, locked at tt)
was read block by block, and single blocks were run in ngspice at the corners. Each finding below gives
its failing case, severity, fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - At ff, -40 °C and 1.89 V the whole core has no DC operating point, because the TSPC 2/3 cells
       and the detector's dynamic nodes have no static path. The loop bench waited 40 minutes for its
       time-out.
     - Blocks lock and settling at ff_cold
     - Every deck of the whole core carries ``.options rshunt=1e9`` with its reason, under 1.9 nA a node
       against the pump current, and every ngspice run has a CPU limit of its own.
     - The ``loop`` bench at ff_cold. ``tests/test_measure.py`` checks that a run over its CPU limit
       fails.
   * - R-2
     - The lock and settling figures were taken on the settling tail: the mean phase error still fell
       from 0.32 to 0.15 ns over the last windows, and v(ctrl) still moved 5 mV in the last microsecond.
     - A figure that is not what it claims
     - The loop runs until settled. The bench prints the settling time from the windowed mean phase
       error and v(vc1), and a row of the project's own holds at least 1 us between settling and the
       end of the run.
     - Row ``settle_margin`` at every corner, and the named tests of the lock figures in
       ``tests/test_loop_bench.py`` (an early transient, a one-sided outlier in both orders, an early
       supply step, a NaN, and a 20-degree loop with an unsettled tail).
   * - R-3
     - The preset step was not the one stated (25.5 mV in place of 50 mV at ss_hot), and the bench and
       the model placed the phase step on opposite edges.
     - Blocks model agreement
     - The bench finds the core's own lock voltage and gain through the pump's calibration levels and
       prints the step applied. The phase error is always the divider edge minus the reference edge.
     - Row ``model_agreement`` at every corner, and the sign tests in ``tests/test_loop_model.py`` and
       ``tests/test_loop_bench.py``.
   * - R-4
     - The trim and the model divided by N, not N + k/509, which hid up to 10% of loop gain.
     - Degrades the phase margin
     - The whole ratio in the trim (RTL and ``txpll.calibration``) and in the model.
     - ``tests/test_calibration.py`` at k = 0, 254 and 508, and the ``phase_margin`` row at N + k/509.
   * - R-5
     - Ten mismatch samples of the pump's up path gave -1.29 to +2.19% at tt, five of them over 1%.
     - Degrades the fractional-spur margin
     - Up path 1:1 with mirrors at L = 8 um and weaker cascode bias, after three attempts that missed
       (see the design notes of the charge pump).
     - The ``pump`` bench prints the up/down mismatch over the window at the trimmed code with five
       mismatch samples at every corner, held to 1% by the project's row ``pump_mismatch``. The
       ``fracspur`` bench fits its model to the same samples.
   * - R-6
     - At ss_hot the band bank's keepers forward-bias their well by 0.4 to 0.5 V on every cycle.
     - Degrades the range and the noise
     - NMOS keepers hold each open plate at 0.6 of vreg from a resistor divider, so a plate carries only
       n+ junctions.
     - Row ``bank_forward`` (at most 300 mV) from the ``ring`` bench at every corner.
   * - R-7
     - The datasheet quoted runs that were not on record, and a supply gain with no bench.
     - A figure that is not what it claims
     - Every figure in the README and the datasheet comes from CI's report or a run record under
       ``runs/`` with its command and exit status, or is removed.
     - The datasheet's figures name their run.
   * - R-8
     - The ring's bias mirrors sat at minimum length with unlike fingers, and the bias lines were
       filtered only above 1 GHz.
     - Degrades the jitter
     - Not taken. Mirrors at 0.7 um with re-centred stages made the estimated L(1 MHz) 2.5 dB worse,
       and a filter on the bias lines would sit in the tuning path. See the design notes of the ring.
     - The ``model`` bench's jitter row prints the ring's term (2.5 to 2.9 ps with the extracted ring),
       and the block data keeps the bias chain's share. The jitter row holds at every corner without
       the fix, and the datasheet lists the finding among its misses.
   * - R-9
     - The sign-off would not fit a two-core CI machine.
     - Blocks landing
     - At most 180 CPU-minutes for the whole sign-off, faults included, and at most 25 for any bench
       run.
     - CI prints the CPU time of every bench run and of the whole sign-off. With the flow, pump and
       fractional-spur benches added and the duty, supply and divider benches made cheaper, three
       clean-clone runs used 154.2, 174.4 and 159.1 CPU-minutes, the longest run 18.8, 21.2 and 18.2
       (the loop at ff_cold). The margin is small and stands on the pending list (``cpu_margin``).
   * - R-10
     - At ss_hot with v(ctrl) at 0.40 V the pump's buffer input pair leaves saturation and its idle node
       sits 0.22 V low.
     - Degrades acquisition near the window's edge
     - Lvt 16/1 fold devices and a 6:1 output mirror in the buffer (worst idle-node error 33 to 55 mV).
     - The ``pump`` bench prints ``idle_error_max_mv``, the idle node against v(ctrl) at both window
       edges with the idle branch carrying the opposite current, at every corner and mismatch sample.
   * - R-11
     - The regulator's tail had 0.7 mV of margin to saturation at ss_hot.
     - Degrades the supply rejection
     - The tail at half its current density (+39.8 mV of margin at ss_hot).
     - The ``supply`` bench prints ``tail_vds_margin_mv``, the smallest Vds - vdsat of the tail over
       the ripple with the ring running, at every corner: 61.4, 40.4 and 78.4 mV at tt, ss_hot and ff_cold.
   * - R-12
     - An extracted ring runs at 0.45 to 0.8 of its schematic, and the schematic's top is 1159 MHz at
       ss_hot.
     - Blocks the range once the ring is drawn
     - The ring is drawn (``layout/txpll_vco.tcl``) and re-sized on its extracted netlist in three
       recorded attempts: wider starving devices with the bias diodes and 3.2 um bank units. The
       extracted top at ss_hot is 1016 MHz, which meets the 1000 MHz row but not the plan's
       1.05 GHz (own pending row ``ring_top_margin``).
     - The drawn ring's own configuration (``signoff/txpll_vco.toml``: DRC, LVS and ``range_high`` on
       the extracted netlist at every corner), and every bench of the main configuration on the
       extracted ring. The planted layout fault ``tests/faults/ring_bank_drain.patch`` must fail LVS.
   * - R-13
     - The duty cycle has 1.5% of margin before mismatch.
     - Degrades the duty stretch rows
     - A duty corrector in the output buffer, after the first run of the duty bench read 52.95% at
       ss_hot with mismatch.
     - The ``duty`` bench, ten mismatch samples at every corner at 0.80 and 1.00 GHz with the extracted
       ring: 49.18 to 50.54% over the 30 samples in CI.
   * - R-14
     - The detector bench had the wrong load, the divider's pair clock sat below 1.1 times the ring's top
       at ff_cold, and the calibration pass was 1.3 to 1.9 kOhm.
     - Degrades margin
     - Benches load each block with its next stage, the divider is clocked from the ring's measured top,
       and the calibration pass is doubled.
     - The detector development bench ``benches/dev/pfd_tb.sp`` loads the detector with the real pump,
       the block measurement of the ``model`` bench measures the skew with the pump as load, the
       ``divider`` bench prints ``pair_clock_mhz``, and ``benches/dev/cp_tb.sp`` prints the pass
       resistance (684 Ohm at ss_hot). After a resize of the detector's output drivers its true and
       complement outputs cross within 14.3 ps at every corner from 0.45 to 1.30 V in the development
       bench (27 ps at ss_hot before).

Findings of the review of the finished specification
----------------------------------------------------

The finished design was run on a slower machine of the same kind from a clean clone, every leaf netlist,
bench, model and RTL file was read, and single blocks and small controller benches were run at tt. Each
finding below gives its failing case, severity, fix, and the test or run that covers it. R-21 to R-24
concern the lock detector, the modulator's state and the monitor. The cases ``k_pinned_short``,
``l_off_frequency``, ``n_modulator_clear`` and ``p_monitor_write`` failed on the controller before
its fix and pass after it in the ``logic`` bench (development runs of both). ``m_trim_failure`` passed
before the fix too, and ``o_sample_delay`` was run only after it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-15
     - On a host 1.73 times slower the loop's ngspice run stopped at its 1400 CPU-s limit at tt and
       ss_hot, and the sign-off took 274.6 CPU-minutes, so a 2-core machine of that speed cannot finish
       within 120 minutes.
     - Blocks landing
     - Every CPU limit of an ngspice run is a guard of at least three times the slowest run seen on the
       slower host. The benches were cut: the loop runs from a phase step at
       the core's own lock voltage, the divider, duty, supply, ring and model benches stopped computing
       what no row reads and take shorter runs.
     - ``make test`` prints every bench run's CPU time, the same on a host 1.73 times slower, and a host
       factor from a fixed reference ring (``txpll/hostfactor.py``). The sign-off record is
       ``runs/signoff.txt``: 128.3 and 129.0 CPU-minutes with the faults in two runs under CI's own
       load, against 174.4 before. With the drawn pump, the spread-spectrum mode and the larger
       controller, and after a further third was cut, the clean-clone CI run of 231d134 took 118.3
       CPU-minutes with the faults, 194.7 on the slower host, still over the budget (``cpu_margin`` on
       the pending list).
   * - R-16
     - The jitter estimate left out the bias and regulator noise on vreg: 329, 206 and 46 nV/√Hz at
       100 kHz, 1 MHz and 10 MHz at tt, times the drawn ring's 928 MHz/V of vreg, is 24.5 to 33.1 ps on
       its own (model bench, first run with the term counted).
     - Blocks the jitter row
     - The regulator's reference is filtered and its input pair resized, so vreg carries 38, 12 and
       12 nV/√Hz at tt. The model bench counts the term from .noise of bias and regulator with the drawn
       ring as load, times the ring's supply gain measured on its extracted netlist at the corner.
     - ``model`` bench: ``jitter_regulator_ps`` inside ``jitter_rms_ps`` at every corner, held by the
       project's rows ``jitter_regulator`` (at most 5 ps) and ``jitter_budget`` (at most 17 ps).
   * - R-17
     - The detector and pump's charge curve stepped by 43 to 92 ps at zero phase error, which the
       modulator crosses on most cycles, so a linear loop understated the quantisation term.
     - Blocks the jitter row, and the fractional-spur stretch row
     - The quantisation term comes from the sampled loop with the charge curve measured at the corner.
       The detector's outputs now fall on a delayed reset, and each pump switch has its own driver that
       makes both switches of a pair conduct through the changeover. The step was 7.2, 14.2 and 0.3 ps at
       tt, ss_hot and ff_cold with the schematic pump. With the drawn pump and a 77 fF MIM that holds
       the detector's reset near 400 ps it is 5.9, 16.5 and 12.6 ps.
     - ``model`` bench: ``charge_step_size_ps`` at every corner (the project's row ``charge_step``, at most
       20 ps), ``jitter_quantisation_ps`` beside ``jitter_quantisation_linear_ps``; the ``fracspur``
       bench.
   * - R-18
     - The model-agreement figure compared only settling time and peak deviation, so models with C3 or C2
       three times too large (42 to 44 degrees of margin) passed at 12.5 and 15.4%.
     - A figure that is not what it claims
     - The figure also compares the windowed phase trajectory, which sees damping.
     - Unit tests in ``tests/test_loop_bench.py``: the true model passes, C3 × 3 and C2 × 3 fail. The
       ``loop`` bench's ``model_error_pct`` at every corner.
   * - R-19
     - The jitter row's pick of the worst N had no test, and the documents named N = 8 where ss_hot's worst
       case was N = 9.
     - A figure that is not what it claims
     - The pick is tested, and the bench prints the worst N.
     - ``tests/test_model_fit.py`` (the worst N in both orders); ``jitter_worst_n``.
   * - R-20
     - The crossings of the ranges never ran the regulator or the output buffer, although the regulator's
       tail has the least headroom.
     - Degrades margin
     - The supply and duty benches run at the four crossings. The regulator holds its rows there
       (rejection 30.5 to 48.5 dB at 10 MHz, tail 105 to 118 mV above saturation, supply jitter 3.4 to
       24.7 ps, in the run with the drawn pump). vreg follows the bias's reference to 1.297 to 1.435 V.
       The duty cycle misses its stretch row in one sample at ss_cold (53.79%), which stands on the
       pending list
       (``duty_crossing``).
     - ``make crossings`` (``runs/crossings.txt``).
   * - R-21
     - The lock detector declares lock at 0.5 to 1.4% frequency error, because a difference of one count
       is accepted and four slip-free windows suffice.
     - A figure that is not what it claims (lock, lock time)
     - No change at all of the zeroed difference over eight windows of 32 cycles; the lock time counts a
       lock that then holds.
     - ``logic`` bench cases ``k_pinned_short`` (top band 0.7% short with v(ctrl) pinned: no lock, cal_fail
       after exactly three tries), ``l_off_frequency`` (0.5% and 1.2% either way: no lock) and
       ``m_trim_failure`` (count difference of zero or less, code above 127), and a 2000-cycle hold on
       every lock the bench times (``lock_time`` rows).
   * - R-22
     - After a write of k = 0 the modulator keeps its state and the ratio keeps running over 6 to 12.
     - Degrades margin (jitter and spurs of integer ratios)
     - Every accepted write clears the modulator's registers.
     - ``logic`` bench case ``n_modulator_clear``: k = 254, then k = 0, then N = 10, k = 0 gives a constant
       ratio of 9, then of 10.
   * - R-23
     - The lock detector's falling-edge samplers are not constrained with clock latency; 2.8 ns of delay
       on div_clk gives false losses of lock.
     - Degrades margin
     - Constrain div_clk to the samplers with latency, and print that slack from the flow bench.
     - ``flow`` bench row ``lock_sample_slack`` (2.3 ns from div_clk to the samplers, latency included), and
       ``logic`` bench case ``o_sample_delay`` (div_clk 2.3 ns late at N = 8, k = 6: no loss of lock).
   * - R-24
     - A write on a monitor window's last cycle gives a false mon_fail.
     - Cosmetic
     - Latch the expected value with the count, or give no verdict for a window a write cut.
     - ``logic`` bench case ``p_monitor_write``: N = 8 written on a window's last cycle gives no mon_fail.
   * - R-25
     - At ss_rc_low the top band's gain gives trim codes 61 to 65 at N = 10, k = 0, and a code above 63 was
       a failed calibration.
     - Degrades margin
     - The pump's DAC has a seventh bit (codes 1 to 127). The pump holds its 1% window up to about 80 uA
       at the slow corners (code 74 at ss_hot).
     - The ``logic`` bench's case ``tests/cases/logic/j_trim_low_gain.toml`` trims on the ss_rc_low band
       table at N = 10 and locks (codes 61 to 65 over the count phases).
   * - R-26
     - Stale figures: the pending list's f_min, the README's "50 mV step", the datasheet's claim that no
       fractional-spur fix was tried, and the CPU row's account of its spread.
     - A figure that is not what it claims
     - Each figure is taken again from its run.
     - README, datasheet and ``signoff/pending`` against ``runs/signoff.txt``.
