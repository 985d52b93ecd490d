trueprime-txpll datasheet
=========================

trueprime-txpll multiplies a 100 MHz reference by N + k/509 to give a 0.80 to 1.00 GHz half-rate
clock for a 1.6 to 2.0 Gb/s serializer. It runs from 1.8 V ± 5% over -40 to 125 °C on SKY130. The
fraction drives a third-order MASH of error-feedback stages whose modulus is the prime 509, so the mean
ratio is exact and every constant input gives a sequence length of 509³ = 131 872 229. A tri-state
detector and a current-steering pump drive a third-order passive filter, which tunes a three-stage
current-starved ring on its own regulator. A 3-bit capacitor bank sets the ring's band, and a chain of
TSPC 2/3 cells divides the ring by the modulator's ratio, which ranges over 5 to 14.

The controller calibrates the loop from enable. It picks the ring's band with v(ctrl) held at 0.80 V,
sets the pump current from the ring's gain counted at 0.60 and 1.00 V, releases the filter, declares
lock, and then checks the output rate against the reference with a frequency monitor.

This edition covers the calibrated loop with the ring oscillator and the charge pump drawn. The ring,
its band bank and its level restorer (``txpll_vco``) and the pump with its DAC and buffer
(``txpll_cp``) are simulated from their extracted layout in every bench. Every other analog block is a
schematic of SKY130 devices with junction areas and estimated wire loads. The whole transistor loop
locks and settles in ngspice at tt, ss_hot and ff_cold with the extracted ring and pump and the
modulator acting in the run, and the loop model fitted at each corner agrees with it. The
controller is placed and routed by the stock OpenROAD flow with no violation and positive slack at the
slow and fast corners. The reference spur meets its row with mismatch at every corner, and the
fractional spur misses its stretch row (see the misses below).

Frequency plan
--------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Reference
     - 100 MHz
   * - Output
     - 100 MHz × (N + k/509), N = 8 to 10, k = 0 to 508, 8 ≤ N + k/509 ≤ 10
   * - Modulator output
     - y = -3 to +4, so the divider ratio N + y is 5 to 14 (the chain covers 4 to 15)
   * - Modulator clock
     - Reference falling edge; the divider takes each ratio on its own output edge
   * - Loop
     - Type II, fourth order, 2.0 MHz unity-gain frequency

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``txpll_bias``
     - vdd vss en vref ib_cp ib_amp ib_reg
     - Beta multiplier with start-up, 0.75 V reference, three 10 uA sinks
   * - ``txpll_reg``
     - vdd vss en vref ib vreg
     - PMOS-pass regulator, 1.35 V for the ring, its reference filtered at about 6 kHz (1.6 MOhm and
       17 pF) with a start pulse that bypasses the filter for 1.2 to 1.7 us after enable, a 300 kOhm
       divider bypassed in its own ratio, an lvt 160/1 input pair
   * - ``txpll_pfd``
     - vdd vss ref div en up upb dn dnb
     - Tri-state detector with input inverters, whose outputs fall on a delayed reset through a NAND2
       (up, dn) and a NOR2 (upb, dnb), so a pulse ends at the same time whatever its length
   * - ``txpll_cp``
     - vdd vss en up upb dn dnb vref ib_cp ib_amp icp0..icp6 cal0 cal1 vcp vc1
     - Current-steering pump, Icp = code × 1.25 uA (code 1 to 127) from vref over res_high_po, a 1:1 up
       path with mirrors at L = 8 um for matching, a driver beside each switch so both switches of a
       pair conduct through a changeover, unity-gain buffer on the idle node, calibration levels of
       0.60, 0.80 and 1.00 V
   * - ``txpll_lf``
     - vcp vc1 vctrl vss
     - R1 7.5 kOhm, C1 61 pF, C2 1.9 pF, R3 17.5 kOhm, C3 0.54 pF plus the ring's input
   * - ``txpll_vco``
     - vdd vreg vss en vctrl band0 band1 band2 out
     - Three current-starved stages, binary MIM bank on each node with its open plates held at 0.6 of
       vreg, AC-coupled level restorer
   * - ``txpll_div`` (``txpll_div23``, ``txpll_div_last``, ``txpll_div_reg``)
     - vdd vss clk r0 r1 r2 r3 out
     - Vaucher chain of TSPC 2/3 cells, 4 to 15, ratio register clocked by its own output
   * - ``txpll_div16``
     - vdd vss clk out
     - Four TSPC toggle stages for the frequency counters
   * - ``txpll_buf``
     - vdd vss in out
     - Tapered inverters into the serializer's 50 fF, with a duty corrector that integrates the output's
       mean against vdd/2 and weights helper devices beside the first inverter (about 104 uA from vdd
       at all times, because the cell has no enable)
   * - ``txpll_ctrl`` (SystemVerilog)
     - see the next table
     - Registers, HK-MASH 1-1-1 of modulus 509 with its ratio from falling-edge flip-flops, sequencer,
       band search, pump trim, lock detector and frequency monitor, placed and routed on
       sky130_fd_sc_hd by the stock OpenROAD flow

Ring layout
-----------

The ring is drawn by ``layout/txpll_vco.tcl`` in Magic from the kit's device generators (``make
layout``). Three stages of starving devices and input pairs sit in the upper row, the MIM units of the
three banks in the middle row, and the bank switches and keepers under their units in the lower row, so
that every plate track stays short. The vdd circuits (enable and band inverters, restorer) sit apart,
on their own n-well, outside a p+ ring on vss that encloses the ring's vreg wells. Every port is
labelled on metal 2 in the top cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell area (layout, ``signoff/txpll_vco.toml`` in CI)
     - 13 790 um²
   * - Wiring capacitance (extracted, ``signoff/txpll_vco.toml`` in CI)
     - 972 fF
   * - DRC (KLayout deck and Magic's full rules), LVS against the schematic (CI)
     - no violation, 72 devices and 9 ports match
   * - Ring-node wiring n1, n2, n3 of the first drawing, before the floorplan was redone (``signoff
       extract`` while designing)
     - 35.5, 38.0, 43.2 fF

Benches simulate Magic's capacitance-only extraction of the cell (``layout/txpll_vco_extract.tcl``),
with the fingers of each transistor joined into one instance with m by ``txpll.extraction``. Each net
keeps the junction area and perimeter of its fingers. The sign-off checks this netlist against the
schematic and against Magic's own capacitance. ``doc/plots/ring_layout.png`` shows the cell
(``scripts/plot_layout.py``, KLayout in batch).

Pump layout
-----------

The pump is drawn by ``layout/txpll_cp.tcl`` in Magic from the kit's device generators, with the
drawing procedures it shares with the ring in ``layout/draw.tcl`` (``make layout``). Its 318.1 ×
251.9 um (80 127 um²) hold sixteen rows, each above its own routing channel. The PMOS and NMOS mirrors
and their cascodes sit in common-centroid rows (ABBAABBA and IDUUDI patterns) with a shorted dummy at
each end, and the DAC's seven binary-weighted units are placed symmetrically about the centre of two
rows. The up and down switches and their drivers sit beside the output node, the second pair beside
the buffer's idle node, and the buffer's input pairs are interleaved ABBA. The idle node's capacitor is
drawn as two MIM units in parallel, because the kit's generator stops at 30 um a side. Every port is
labelled on metal 2 in the top cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell area (layout)
     - 80 127 um²
   * - DRC (KLayout deck and Magic's full rules), LVS against the schematic (``signoff/txpll_cp.toml``,
       CI)
     - no violation
   * - Wiring capacitance of vctrl, vc1 and the idle node (extracted)
     - 21.0, 12.4 and 235 fF
   * - Up/down mismatch over the window at codes 8, 32 and 63, five mismatch samples at each corner
       (``cp`` bench on the extracted pump alone, CI)
     - 0.22 to 0.73% (tt), 0.42 to 0.73% (ss_hot), 0.34 to 0.84% (ff_cold), at most 1%

The drawn wiring loads the switch gates and the switch sources far more than the schematic's estimates
did (7 to 9 fF against 2 fF on the gates, 67 and 108 fF against 6 fF on the sources, extracted), so
the switches did not settle within the detector's 210 ps reset pulse and the charge step grew from 7
to 36 ps at tt (model bench, development runs with the schematic and the extracted pump). A 77 fF MIM
on the detector's reset net now holds the pulse at about 400 ps (tt) to 540 ps (ss_hot) (model bench
in CI, schematic detector with the extracted pump). ``doc/plots/pump_layout.png`` shows the cell (``scripts/plot_layout.py``, KLayout in batch).

Controller
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 100 MHz reference
   * - rst_n
     - in
     - 1
     - Logic reset, asserted asynchronously and released on ref_clk. Sets N = 9, k = 0
   * - enable
     - in
     - 1
     - Low powers the analog part down and holds the sequencer idle with every status output low. The
       registers keep their values
   * - wr_en, wr_n, wr_k
     - in
     - 1, 4, 9
     - One write sets N and k together on ref_clk, with enable high or low. A valid write while enabled
       restarts calibration
   * - ssc_wr, ssc_on
     - in
     - 1, 1
     - Writes ssc_on into the spread-spectrum enable ssc_en on ref_clk, at any time. It never restarts
       calibration and leaves cfg_err alone
   * - pre_clk, div_clk
     - in
     - 1, 1
     - Prescaled ring (÷16) and divider output
   * - en, band, icp, cal, ratio
     - out
     - 1, 3, 7, 2, 4
     - Analog controls. cal = 01, 10 and 11 force both filter nodes to 0.60, 0.80 and 1.00 V, 00
       releases them
   * - lock
     - out
     - 1
     - Loop locked
   * - mon_pass, mon_fail, mon_count
     - out
     - 1, 1, 18
     - Result and prescaled count of the last 131 072-cycle monitor window. Both flags stay low until
       the first window that starts after lock has ended
   * - cal_fail
     - out
     - 1
     - Three consecutive calibrations failed. The loop stays open until the next valid write or enable
   * - cfg_err
     - out
     - 1
     - The last write was out of range (N < 8, N > 10, k > 508, or N = 10 with k > 0) and was ignored

The sequence from enable takes these steps, in reference cycles of 10 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Start-up
     - 100
     - Bias, regulator and ring settle with v(ctrl) held at 0.80 V
   * - Band search
     - 4 × (30 + 64)
     - Three binary steps from band 4 and one count of the neighbour, each counting both edges of
       pre_clk against 8 (N + k/509). The band nearer the target is kept
   * - Trim
     - 2 × (30 + 256) + 15
     - Both edges of pre_clk counted at 0.60 and 1.00 V. The pump code is round(182 (509 N + k) / (509
       Δcount)). A code outside 1 to 127 fails the calibration
   * - Acquisition
     - 30, then at most 1000
     - The new code at 0.80 V, then the filter is released. No lock within 1000 cycles fails the
       calibration
   * - Lock detection
     - 8 × 32
     - Reference and divider edges are counted, both sampled on the reference's falling edge. Their
       difference is zeroed on entry, and lock is declared when it does not change at all for eight
       windows. Any change restarts the windows, so a loop more than 1/256 off frequency slips within
       them and is never declared locked. In lock any change is a loss of lock

A failed calibration or a loss of lock restarts from band search. The retry count clears once lock
has held for one monitor window. Every accepted write of N and k clears the modulator's registers, so
k = 0 gives a constant ratio after any earlier fraction.

The monitor sums the ratio words 509 N + k that the modulator was given over each 131 072-cycle
window, and latches that sum with the window's count. It passes when the magnitude of 509 count - S/16
is at most 6 × 509, where S is the sum, which flags 200 ppm at every N. The verdict follows two cycles
after the window's end, and only while lock holds, so a window that a write or a loss of lock cut gets
none.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Function
   * - N
     - 4
     - 9
     - Integer part of the ratio, 8 to 10
   * - k
     - 9
     - 0
     - Fraction in units of 1/509, 0 to 508 (0 only at N = 10)
   * - ssc_en
     - 1
     - 0
     - Spread-spectrum requested. The spread runs while ssc_en and lock are both high

Spread-spectrum mode
--------------------

The output can be spread downwards in a triangle of 31.5 kHz, as serial links with spread-spectrum
clocking expect. Setting ssc_en starts the spread at the next lock, and clearing it stops the spread,
and neither recalibrates nor drops lock. The profile (``rtl/txpll_ssc.sv``) sits between the registers
and the modulator. It subtracts from the ratio word W = 509 N + k an offset that falls from zero to
4824 ppm of W in 1587 reference cycles and climbs back in as many, so the period is 3174 cycles
(31.506 kHz at 100 MHz) at every N and k. A 24-bit fractional accumulator adds 51 W / 2\ :sup:`24`
of a unit each cycle, and its carry moves the offset, so the word moves by at most one unit of 1/509
a cycle and its mean follows the triangle to within half a unit. The modulator's N and k follow the
word, with a borrow from N across a whole number, and the modulator is not reset when the word moves.
By the profile's Python model, which matches the RTL bit for bit, the rounded apex lies 4707 to 4941 ppm
below W over every legal word (4854 ppm at N = 8, k = 254).

When ssc_en or lock falls, the profile turns back at once and holds at zero offset when it gets
there, so the frequency never steps. After a loss of lock with the spread on, the filter is released
only once the profile is back at rest. An accepted write of N and k puts the profile at zero offset at
once. Band search and trim always run with the spread off, and the 2% band-reach margin covers the
0.5% spread. The monitor checks the programmed profile exactly, because it sums the words the
modulator was given. Jitter is specified with the spread off.

``doc/plots/ssc.png`` shows the output frequency over two modulation periods and the spectrum with the
spread off and on, from the loop model fitted at tt and driven by the RTL's words (model).

Controller layout
-----------------

``make flow``, and the ``flow`` bench of the sign-off, take ``txpll_ctrl`` through the stock OpenROAD
flow scripts on sky130hd (``flow/config.mk``, ``flow/constraint.sdc``, ``scripts/flow_ctrl.sh``). Yosys
reads the SystemVerilog through slang. Every step from placement on times two corners and repairs for
both: slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, -40 °C). The kit has no slow view of this library
at 1.71 V or 125 °C, so the slow corner is taken at the lower supply. Cells and nets are derated by 5%
either way, and repair keeps 50 ps of setup and hold margin. Placement keeps a site free on each side of
every cell, and signals and clocks are routed on met1 to met4.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Source
   * - ref_clk
     - 10 ns
     - Reference. The modulator runs on its falling edge
   * - pre_clk
     - 10 ns
     - Ring up to 1.6 GHz through the ÷16 prescaler
   * - div_clk
     - 3.3 ns
     - Ring up to 1.6 GHz divided by 5, as during acquisition

The clocks are asynchronous to each other. The counts that cross into ref_clk are Gray-coded and taken
through two-flop synchronisers, so each bit is bounded to 3.0 ns with no hold check, and reset release
into the counter clocks is bounded to 5.0 ns. rst_n and enable enter two-flop synchronisers.

The divider takes ratio[3:0] on its own output edge, which in lock lies within 2.5 ns of the
reference's rising edge, while the modulator updates ratio on the falling edge. The path from the
ref_clk pin through the modulator's falling-edge flip-flops to the ratio ports must therefore settle
within 2.5 ns less the divider register's setup (0.3 ns), the reference's duty error (0.2 ns) and the
static phase offset (0.05 ns), that is 1.95 ns at the slow corner. The reference must have a duty cycle
of 50 ± 2%. The balanced clock tree alone takes about 1.2 ns at the slow corner, so after the tree is
built ``flow/ratio_clock.tcl`` connects the four ratio flip-flops to the root of ref_clk and repairs
timing again. The project's own row ``ratio_slack`` holds this path.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench, CI of 231d134)
     - Slow
     - Fast
     - Limit
   * - Routing violations after detailed routing
     - 0
     -
     - 0
   * - Worst setup slack
     - 0.116 ns
     - 1.357 ns
     - at least 0
   * - Worst hold slack
     - 0.306 ns
     - 0.140 ns
     - at least 0
   * - Slack of the ratio path against its 1.95 ns
     - 0.116 ns
     -
     - at least 0 (project row)
   * - Slack of div_clk's Gray count into the lock detector's samplers against 2.3 ns, clock latency
       included
     - 1.889 ns
     - 2.289 ns
     - at least 0 (project row)
   * - Logic power with the default switching activity
     - 10.21 mW
     - 14.72 mW
     -

The routed controller has 3664 standard cells (34 787 um² by the router's report, 36% utilisation) in a
core of 97 278 um², with the spread-spectrum profile (about 700 cells in synthesis) and the monitor's
sum of the ratio words (about 380). The flow runs on one thread and took 526 CPU-s in that run, and 551 and
514 in two earlier runs of the same flow with the same figures. It stops at the final report and writes no GDS.

The lock detector samples div_clk's Gray count on the reference's falling edge, 5 ns from the divider
edges, and in lock a divider edge lies up to 2.5 ns after the reference's rising edge. The constraints
therefore bound the path from div_clk through the Gray count to the samplers by 2.3 ns (5 ns less
2.5 ns and the reference's 0.2 ns duty error) with clock latency included, and the project's own row
``lock_sample_slack`` holds it.

The flow's own LVS target fails as installed and was not run, and the sign-off of this configuration
runs no DRC or LVS of the controller's GDS. The power figure uses the flow's default switching activity
with every clock at its period above, so it bounds the logic's power rather than estimating it in lock.

Spurs
-----

The pump bench calibrates as the sequencer does at N = 9, k = 254. It reads the levels that its pump
forces on the filter, picks the band and the pump code from short runs of the bias, the regulator and
the extracted ring, and takes the ring's gain at the lock voltage. At the trimmed code it sweeps up
alone and down alone over the pump window (0.40 V to vdd - 0.45 V), which gives the up/down mismatch
and the buffer's idle-node error at the window's edges. It then finds the static phase offset at the
detector's own inputs as the divider offset of zero net charge, and runs the detector, the pump, the
filter and the running ring for four reference cycles from the lock voltage at that offset, with the
clocks through 50 Ohm and 50 ps edges. The reference spur is the largest sideband of the ripple on
v(ctrl) over the first five reference harmonics, 20 log10(Kvco V / (2 f)) for a ripple of amplitude V
at frequency f. Five mismatch samples run at every corner. The figure is taken with the modulator
idle. In fractional operation the modulator's phase excursions raise the ripple at the reference
frequency, and this figure does not cover that case.

The fractional-spur bench calibrates at N = 8, k = 254 through the pump bench's own decks, so each
mismatch sample draws the same pump in both benches. At the trimmed code and lock voltage it measures
the net charge that the detector and pump deliver for 13 isolated divider offsets from -2.4 to +2.4 ns,
each followed by two cycles at zero offset, because the pump's output rings for about 8 ns. It fits
the loop model to the ring's measured gain, this charge curve (interpolated between its points) and
the filter, and runs the sampled loop driven by the bit-exact modulator at k = 1 to 20, 254 and 489 to
508. Each run settles for 4 × 509 cycles and records 128 × 509. The spur is read on the difference
against a run with a linear pump of the same mean gain on the same sequence, because the modulator's
own quantisation otherwise reads as a line in each bin. Ten mismatch samples run at tt.

Jitter
------

The model bench estimates the integrated jitter from 10 kHz to 50 MHz at k = 254 from simulated
sensitivities and device noise, because ngspice's devices are silent in transient. Each source is
taken at the corner and shaped by the loop fitted there.

.. list-table::
   :header-rows: 1

   * - Source
     - How it is measured
   * - Ring
     - Impulse sensitivity from 20 charge kicks in one transient of the extracted ring, and .noise at
       twelve points of its cycle
   * - Regulator and bias
     - .noise of the bias and regulator on vreg, loaded by the extracted ring at the jitter case's band
       and lock voltage, times the ring's supply gain from two runs with vreg 25 mV either side of
       1.35 V
   * - Pump
     - .noise of the pump's output current, weighted by the fraction of each cycle in which it conducts
   * - R1 and R3
     - 4kTR at the corner's temperature through the filter
   * - Modulator quantisation
     - 2^16 cycles of the bit-exact modulator through the sampled loop with the detector and pump's
       charge curve measured at the corner, so a step of that curve at zero error folds its noise into
       the band

The sources add in power. The bench prints every term, the total through a linear loop beside the
row's total, and the ratio N of the worst case. ``doc/plots/phase_noise_tt.png`` shows the terms at
tt.

Area
----

Only the ring, the pump and the controller are laid out. For the other blocks the table gives the MIM plate area
of their schematics, which sets most of their size, and no layout figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Ring, band bank and restorer (``txpll_vco``)
     - 13 790 um²
     - Layout, ``signoff/txpll_vco.toml`` in CI
   * - Pump, DAC and buffer (``txpll_cp``)
     - 80 127 um²
     - Layout, ``signoff/txpll_cp.toml`` in CI
   * - Controller (``txpll_ctrl``), core
     - 97 278 um²
     - Flow bench in CI
   * - Controller, standard cells
     - 34 536 um²
     - Flow bench in CI, router's report
   * - Loop filter MIM plates (C1, C2, C3)
     - 31 393 um²
     - Schematic
   * - Regulator MIM plates and MOS capacitors
     - 24 165 um² of MIM and 5 300 um² of MOS gate
     - Schematic
   * - Pump, bias and buffer MIM plates
     - 4 178 um²
     - Schematic

Results
-------

The figures below come from ``make test`` on a clean clone of commit 231d134, which runs ``signoff run``
on ``signoff/txpll_vco.toml``, ``signoff/txpll_cp.toml`` and ``signoff/txpll.toml`` (their output is
kept in ``runs/signoff.txt``), unless a row names another run. Ring, divider, pump, loop, supply and
duty figures are transistor runs with the ring and the pump from their extracted layouts and every
other block from its schematic.
Model figures come from the sampled loop model fitted at each corner to the block benches of the model
bench (band table, control-input capacitance, pump current for every code, filter impedance, detector
timing, ring, pump and regulator noise, the ring's supply gain, the detector and pump's charge curve),
run on the same netlists. The loop bench calibrates the whole core at the pump's calibration levels,
finds the core's own lock voltage with one pump-off run, starts from the running state of the ring,
regulator and divider with every filter node at that voltage and the divider 1 ns late, and runs the
transistor loop for 1.25 us at N = 8, k = 254, with the modulator acting through ngspice's d_cosim and
its ratio bits reaching the divider through kit buffer cells. The phase error is always the divider
edge minus the reference edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Lowest frequency of the lowest band (extracted ring)
     - 563.6 MHz
     - 460.8 MHz
     - 718.3 MHz
     - at most 800 MHz
   * - Highest frequency of the highest band (extracted ring)
     - 1322 MHz
     - 1015 MHz
     - 1732 MHz
     - at least 1000 MHz
   * - Smallest band overlap (extracted ring)
     - 30.1%
     - 16.6%
     - 43.0%
     - at least 3%
   * - Largest forward bias of a band-bank junction (extracted ring)
     - 100 mV
     - 128 mV
     - 83 mV
     - at most 300 mV
   * - Ring gain over the bands at 0.80 V (extracted ring)
     - 363 to 483 MHz/V
     - 211 to 289 MHz/V
     - 569 to 736 MHz/V
     -
   * - Ring current from vreg, band 4 (extracted ring)
     - 1.88 mA
     - 1.61 mA
     - 2.30 mA
     - at most 3 mA (plan)
   * - Phase margin after trim, worst over N = 8 to 10 (model)
     - 55.7°
     - 52.4°
     - 57.7°
     - at least 45°
   * - Lock time from enable (RTL sequencer around the model)
     - 13.85 us
     - 13.85 us
     - 14.17 us
     - at most 20 us
   * - Spread-spectrum depth below the programmed rate, lowest 1 us mean, N = 8, k = 254 (model driven
       by the RTL's words)
     - 4810 ppm
     - 4795 ppm
     - 4824 ppm
     - 4000 to 5000 ppm
   * - Spread-spectrum overshoot above the programmed rate, highest 1 us mean (model)
     - 1.3 ppm
     - 0.0 ppm
     - 1.7 ppm
     - at most 100 ppm
   * - Spread-spectrum modulation rate (model)
     - 31.506 kHz
     - 31.506 kHz
     - 31.506 kHz
     - 30 to 33 kHz
   * - Spectral peak in a 100 kHz bandwidth, spread off less on (model)
     - 13.76 dB
     - 13.76 dB
     - 13.75 dB
     - at least 10 dB
   * - Integrated jitter, 10 kHz to 50 MHz, k = 254, every source, worst N (model estimate)
     - 12.4 ps (N = 8)
     - 9.5 ps (N = 8)
     - 16.1 ps (N = 8)
     - at most 20 ps, 17 ps (project row)
   * - the same through a linear loop
     - 12.2 ps
     - 9.4 ps
     - 15.3 ps
     -
   * - of which quantisation through the sampled loop, ring, regulator and bias, pump, R1, R3
     - 11.7, 2.5, 2.3, 1.2, 0.8, 1.2 ps
     - 8.5, 2.9, 2.8, 1.0, 0.7, 1.1 ps
     - 15.6, 2.9, 1.8, 1.4, 0.9, 1.4 ps
     - regulator and bias at most 5 ps (project row)
   * - Bias and regulator noise on vreg at 100 kHz, 1 MHz, 10 MHz (schematic, .noise)
     - 37.9, 12.0, 12.2 nV/√Hz
     - 39.1, 14.9, 15.9 nV/√Hz
     - 38.2, 10.0, 9.6 nV/√Hz
     -
   * - Ring frequency per volt of vreg at the jitter case's lock (extracted ring)
     - 928 MHz/V
     - 858 MHz/V
     - 928 MHz/V
     -
   * - Charge step of the detector and pump at zero phase error, no mismatch (extracted pump)
     - 5.9 ps
     - 16.5 ps
     - 12.6 ps
     - at most 20 ps (project row)
   * - Band and pump code in the loop
     - 3, 32
     - 6, 47
     - 0, 23
     -
   * - Phase error about its mean, last 100 reference cycles (extracted ring)
     - 1.83 ns
     - 1.82 ns
     - 1.83 ns
     - at most 4 ns
   * - Change of mean v(ctrl) between the last two 0.5 us windows (extracted ring)
     - 0.23 mV
     - 0.00 mV
     - 0.10 mV
     - at most 5 mV
   * - Settling time, and the run's stop less it (extracted ring)
     - 0.17, 1.07 us
     - 0.19, 1.05 us
     - 0.15, 1.09 us
     - at least 1 us left
   * - Step as applied: divider late, and v(ctrl) off its final value
     - 1.005 ns, 1.0 mV
     - 1.004 ns, 3.9 mV
     - 0.989 ns, 0.07 mV
     -
   * - Model against transistors, largest of the settling-time, peak-deviation and phase-trajectory
       errors
     - 13.4%
     - 5.8%
     - 14.5%
     - at most 20%
   * - Supply power of the analog core in lock (extracted ring)
     - 6.52 mW
     - 5.63 mW
     - 7.08 mW
     - at most 40 mW at tt
   * - Peak-to-peak jitter for 20 mV pp of 10 MHz on vdd, shaped by the loop (extracted ring and model)
     - 8.7 ps
     - 10.5 ps
     - 6.9 ps
     - at most 50 ps
   * - of which the ring's supply gain at 10 MHz, and the ripple on vreg
     - 20.7 MHz/V, 0.21 mV pp
     - 25.4 MHz/V, 0.19 mV pp
     - 16.1 MHz/V, 0.15 mV pp
     -
   * - Regulator's rejection at 10 MHz, and its tail's Vds - vdsat (schematic)
     - 39.4 dB, 112 mV
     - 40.5 dB, 104 mV
     - 42.7 dB, 120 mV
     -
   * - Duty cycle at the serializer's 50 fF, 0.80 and 1.00 GHz, ten mismatch samples (extracted ring)
     - 49.41 to 50.50%
     - 49.48 to 50.52%
     - 49.15 to 50.28%
     - 47 to 53% (stretch)
   * - Divider periods that differ from the ratio taken (schematic)
     - 0
     - 0
     - 0
     - 0
   * - Reference spur after trim with the modulator idle (static phase offset), worst of five mismatch
       samples (extracted ring and pump)
     - -89.8 dBc
     - -91.4 dBc
     - -87.0 dBc
     - at most -35 dBc
   * - Pump up/down mismatch over the window at the trimmed code, five mismatch samples (extracted pump)
     - 0.09 to 0.37%
     - 0.22 to 0.52%
     - 0.12 to 0.44%
     - at most 1% (project row)
   * - Static phase offset at the detector's inputs, five mismatch samples (extracted pump)
     - -12.0 to 84.0 ps
     - 0.3 to 74.6 ps
     - -17.6 to 75.7 ps
     -
   * - Buffer's idle-node error at the window's edges, five mismatch samples (extracted pump)
     - 26.5 to 37.0 mV
     - 30.3 to 39.5 mV
     - 26.2 to 36.3 mV
     -
   * - Ring gain and pump code in the pump bench, N = 9, k = 254 (extracted ring)
     - 486 to 497 MHz/V, 27 to 29
     - 341 to 350 MHz/V, 39 to 42
     - 614 to 624 MHz/V, 22 to 23
     -
   * - Largest fractional spur, k = 1 to 20, 254 and 489 to 508, ten mismatch samples (model fitted to
       each sample's measured detector and pump charge)
     - -39.7 dBc (sample 9), missed
     - not run
     - not run
     - at most -50 dBc (stretch)
   * - Step of the detector and pump's charge curve at zero phase error, ten mismatch samples
       (extracted pump)
     - 1.2 to 9.2 ps
     - not run
     - not run
     -

The power figure is the current from vdd of the analog core in the loop bench: bias, regulator, ring
with its restorer, detector, pump with its buffer, divider, prescaler and the output buffer with its
duty corrector into the serializer's 50 fF. It leaves out the controller. The flow bench bounds the
controller's power at 10.21 mW (slow) and 14.72 mW (fast) with the flow's default switching
activity, so the whole clock stays under 21 mW at tt against the 40 mW limit.

The supply bench runs the bias, the regulator and the extracted ring at the lock of N = 8, k = 254,
with the pump idle and the filter charged to the lock voltage. The ring drives the input devices of
the divider, the prescaler and the output buffer (a kit inverter with 5 fF each) in place of the whole
cells, because the switching divider and prescaler took two thirds of the run's CPU and draw nothing
from vreg; against the whole cells this reads the jitter 0.4 to 4% lower. It puts
20 mV pp of 10 MHz on vdd through 0.5 Ohm, measures the ring's frequency edge by edge, and turns the
peak-to-peak deviation into time through the loop's phase-error response at 10 MHz, from the model it
fits at the same corner (a factor of 1.10 to 1.14). In a development run at ss_hot, with an ideal
vreg and then with a clean vdd on the ring, most of the ripple reached the ring through its own vdd pin
(band inverters and restorer), not through vreg.

The logic bench closes the controller's loops around the loop model in Verilator, except for the reset test, which runs in Icarus. It has no corners. It
found no failed check over its cases (lock at N = 8, 9 and 10 with k = 0, 1, 6, 254 and 508 held for
10 000 cycles, a swallowed divider edge and a 1% push that each drop lock, the band search on a 13%
step, trim at 250 and 600 MHz/V, out-of-range writes, enable low, an impossible target, an
acquisition time-out, four forced losses of lock, the monitor at ±200 ppm, the top band 0.7% short
with v(ctrl) pinned, loops 0.5% and 1.2% off frequency, trim failures, the modulator's clear on a
write, div_clk 2.3 ns late at the samplers, a write on a monitor window's last cycle, and the spread
turned on and off at every N), no unknown output bit after reset, a largest monitor error of 0.95
counts in lock, and no missed 200 ppm offset. Every lock it times then holds for 2000 cycles. With the
spread on it saw no loss of lock, and the monitor read within 0.21 counts of the sum of the modulated
words. The
modulator's verilated RTL matches the Python model over 5 × 10⁶ samples, and its sequence length at
k = 256 is 131 872 229.

The plots in ``doc/plots`` come from the CI run of commit 7772130 at tt, which simulated the same circuits with the benches before their latest CPU cuts: the ring's tuning curves
(``ring_tuning_tt.png``, extracted ring), the transistor loop's settling (``lock_tt.png``, extracted
ring and pump), the locked phase noise by source (``phase_noise_tt.png``, model estimate), the lock from
enable through band search and trim (``lock_enable_tt.png``, the RTL sequencer around the model fitted
at tt) and the spread-spectrum mode (``ssc.png``, model). ``ring_layout.png`` and ``pump_layout.png``
show the drawn ring and pump.

Outside CI, ``make divider-stream`` ran the divider on 1000 modulator cycles at k = 1 and at k = 254
at every corner with no wrong period (``runs/divider_stream.txt``, schematic divider), and ``make
crossings`` ran the ring, divider, block, supply and duty benches at the crossings of the
specification's ranges, with the ring and the pump extracted (``runs/crossings.txt``). Every range row
holds there (lowest band 421.5 to 659.6 MHz, highest 1042 to 1699 MHz, overlap at least 12.8%), every
divider pair is right at 1.1 times the ring's top, the detector's reset pulse stays within 351 to
539 ps, and the regulator rejects 30.5 to 48.5 dB of 10 MHz ripple with its tail 105 to 118 mV above
saturation (supply jitter 3.4 to 24.7 ps). vreg follows the bias's reference there, from 1.297 V
(ff_hot_low) to 1.435 V (ss_rc_low). The duty cycle holds 49.02 to 50.70% in ten mismatch samples at
every crossing but ss_cold, where one sample reads 53.79% at 1.00 GHz (``duty_crossing`` on the pending
list). The logic bench's case
``j_trim_low_gain`` trims on the ss_rc_low block table at N = 10, k = 0 and locks with codes 61 to 65
over the count phases.

Misses and open items
---------------------

Every figure below that misses its target is printed by the named run. Rows with a key stand in
``signoff/pending``, which CI prints after the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 42

   * - Item (pending key)
     - Best figure (run, source)
     - Target
     - Reason and attempts
   * - Fractional spur (``frac_spur``)
     - -39.8 dBc in sample 9, ten samples at tt (fractional-spur bench in CI, extracted pump, model
       fitted to each sample's measured charge curve)
     - at most -50 dBc (stretch)
     - Three detector changes gave charge steps of 55.9, 48.1 and 52.7 ps and were not kept. The fourth,
       a detector whose outputs fall on the reset and pump switches with their own drivers, brought the
       step to 4.4 to 11.7 ps in these samples and the spur from -32.0 to -42.0 dBc on the schematic
       pump. The drawn pump's wiring first raised the step to 36 ps (-33 dBc), and the longer reset
       brought it back to 1.0 to 9.0 ps and the spur to -39.8 dBc. What remains is an
       S-shaped bend of about 10 ps within 0.3 ns of zero error. Holding the loop off zero error (a bleed
       current or a delayed down pulse) was not tried.
   * - Pump window at high codes (``pump_window_high_code``)
     - 1% held up to about 80 uA at the slow corners (code 74 at ss_hot) and 110 uA at tt (code 88)
       (development runs of the pump, no random mismatch)
     - the whole 1 to 127 code range
     - The up cascode and up switch lose headroom at the window's top. The sign-off corners trim to
       codes 22 to 47, and the ss_rc_low crossing to 61 to 65, where the lock voltage is about 1.0 V.
   * - Duty cycle at the ss_cold crossing (``duty_crossing``)
     - 53.79% at 1.00 GHz in one of ten mismatch samples (``make crossings``, extracted ring)
     - 47 to 53% (stretch)
     - Not yet analysed. The other crossings read 49.02 to 50.70%.
   * - Top of the ring's range at ss_hot (``ring_top_margin``)
     - 1016 MHz (ring bench in CI, extracted ring)
     - 1.05 GHz (plan, 5% margin)
     - Three re-sizes of the drawn ring gave 938.5, 981.4 and 1017 MHz. More current would lift the
       lowest band at ff_cold (718.6 MHz against 800 MHz) as well.
   * - Ring gain
     - 132 MHz/V at the window's edge at ss_hot, 737 MHz/V at ff_cold (ring bench in CI, extracted ring)
     - 250 to 600 MHz/V (plan)
     - The trim finds a code at every corner (22 to 47 in the loop and pump benches, 61 to 65 at the
       ss_rc_low crossing since the DAC has a seventh bit), and the phase margin holds.
   * - Ring bias mirrors at minimum length (design review R-8)
     - ring term of the jitter 2.5 to 2.9 ps (model bench in CI, estimate)
     - mirrors at 0.7 um or longer, and a filter on the bias lines (review)
     - Mirrors at 0.7 um made the estimated L(1 MHz) 2.5 dB worse, and the bias lines carry the control
       current, so a slow filter would sit in the tuning path. The jitter row holds.
   * - Controller size
     - 3632 cells (flow bench in CI)
     - about 800 cells (plan)
     - Narrow Gray counters and exact comparisons brought synthesis from 1739 to 1449 cells. The
       spread-spectrum profile adds about 700 and the monitor's sum of the ratio words about 380, and
       the flow adds buffers, hold repair and the ratio path's repair.
   * - Logic power
     - 10.21 mW (slow) and 14.72 mW (fast) with default activity (flow bench in CI)
     - 2 mW (plan)
     - The figure takes the flow's default switching activity with div_clk at 3.3 ns and is not a
       lock-state estimate. The whole clock stays under 21 mW at tt against 40 mW.
   * - Slow corner of the flow
     - timed at 1.60 V and 100 °C
     - 1.71 V and 125 °C (specification's slow corner)
     - The kit has no slow view of sky130_fd_sc_hd at 125 °C or 1.71 V. The lower supply is taken
       instead.
   * - Controller GDS
     - not checked
     - DRC and LVS clean
     - The flow's own LVS target fails as installed, and this configuration's sign-off runs no DRC or
       LVS of the controller.
   * - Pump supply current
     - 651 uA at tt (development bench of the pump, before its 1:1 up path)
     - 1 mW for pump, bias and buffer amplifier (plan)
     - The buffer was widened for headroom at the window's edges.
   * - Pump code changes
     - 605 ns to settle within 1% from code 32 to 8 (development run of the pump, tt)
     - within acquisition
     - The long mirrors of the 1:1 up path are slower. The trim sets the code before the filter is
       released, but the sequence from trim to acquisition was not simulated on transistors.
   * - Duty corrector current
     - about 104 uA from vdd while the clock is disabled (development run)
     - none while disabled
     - The buffer has no enable.
   * - CPU budget of the sign-off (``cpu_margin``)
     - 118.3 CPU-minutes with the faults, 194.7 on the slower host, the loop at ff_cold 15.5 (25.5 there),
       in the clean-clone CI run of 231d134 on 8 cores with nothing else running; 112.2 (184.4) in the
       run of 41bb58a just before it, without the ring and settling cuts
     - about 105 on this host for 180 on a host 1.73 times slower, and 25 for a bench run on the slower
       host
     - The benches were cut by a third (the flow on one thread with one pin access, the logic bench in
       Verilator, the loop's settling operating point, and shorter runs in the divider, duty, supply,
       ring, pump and model benches). The two runs differ by 5%, more than the host factor's reference
       run saw, so the budget sits inside the host's own spread. The loop's settling run and the
       divider's pairs are what remains to cut.
