Design notes
============

Each entry records a design failure met on the way: what failed, its cause and its fix. Figures come
from the schematic netlists unless an entry says otherwise.

Modulator
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The path from the third stage's carry into the ratio adder was 25 gate levels deep.
     - The output was formed from the stage-3 sum before its register.
     - The output is built from registered carries only (14 levels, 6 more flip-flops). The ratio now
       follows y three reference cycles late, and the model carries the same pipeline.
   * - The first-stage period check failed for every input.
     - The all-zero state is not on the stage's cycle, so a few start-up samples precede the period.
     - The check skips the first period.
   * - ngspice stopped with "timestep too small" at a clock edge in the co-simulation.
     - The default maximum step with d_cosim and kit cells.
     - Every deck that runs the modulator sets a maximum step.
   * - The verilated harness read ratio 0.
     - Verilator starts the reset input at 0, so the harness gave no falling edge.
     - The harness drives reset 1, then 0, then 1.
   * - In a clean clone whose folder name held capitals the co-simulated modulator read ratio 0, and
       ngspice warned of 0 co-simulator inputs.
     - ngspice lowercases the model line, so the compiled modulator's full path named no file.
     - The deck names the compiled modulator by its file name, and ngspice runs in its folder.

Spread-spectrum profile
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - With the profile's N and k changed on the same edge, the divider phase jumped by 3 output cycles
       at every borrow across the N boundary (-4.8 to 1.9 cycles at N = 9, k = 0, against -1.8 to 1.9
       for the modulator alone).
     - The modulator adds N at once and the carries of k three edges later, so for three edges the
       ratio missed a whole unit.
     - The profile lowers N three edges after it wraps k, so both reach the ratio on the same edge
       (profile model, tests/test_ssc.py).
   * - The profile's busy output fell for one edge at the top of each period with the spread on.
     - The position and the offset are both zero there.
     - The output also holds while run is high.

Ring oscillator
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first ring ran at 156 MHz.
     - A pfet_01v8 at L = 0.3 um has about 1 V of threshold, which leaves 0.35 V of overdrive on a
       1.35 V supply.
     - Low-threshold devices in the ring and its mirrors. The lvt PMOS minimum length is 0.35 um, so
       twice the minimum length is kept on the NMOS devices only.
   * - The ring's gain collapsed at the top of the control window.
     - The native control device entered triode because the PMOS bias sat near 0.4 V.
     - A 48 um PMOS bias diode, and an lvt device in parallel whose square law offsets the compression.
   * - The band bank spanned 3.8 to 1.
     - 3 um bank units were far larger than the ring's own node capacitance.
     - Units of 2.5 um, for a span of 1.85 to 1.
   * - The frequency spread from the slow to the fast corner was 1.7 to 1.
     - The fixed share of the bias current came from a MOSFET.
     - A res_high_po resistor carries the fixed share (1.6 to 1 with the R and C corners).
   * - Output edges were 99 ps with 48% duty.
     - One weak output stage, and the restorer's header moved its trip point.
     - A middle inverter, a wider header and a 3 um restorer PMOS (about 40 ps, 49.6%).
   * - 100 mV was lost across the enable switch.
     - A 4 um switch.
     - A 10 um switch.
   * - The band bank's keepers forward-biased their drain junction by 0.54 to 0.61 V at every corner.
     - A PMOS keeper put a p+ drain in a well on vreg, on a plate that swings about vreg.
     - NMOS keepers of 0.42/4 um, gated by the band bit, hold each open plate at 0.6 of vreg from a
       res_high_po divider. The worst forward bias over the sweep is now 144 mV (ss_hot), from closed
       switches' plates dipping under vss across their on-resistance.
   * - The first NMOS keepers, at half of vreg, read 351 mV of forward bias.
     - At enable a plate follows its node's first fall, and in steady state it sat within 50 mV of vss.
     - Plates at 0.6 of vreg, and the check starts after 10 ns (the settling the frequency uses).
   * - Bias mirrors at 0.7 um with the same W/L ran the ring 22% fast, and with 12 stage fingers (2:3)
       to restore the range the ring's L(1 MHz) estimate went from -98.2 to -95.7 dBc/Hz.
     - The starving devices work as triode resistors set by pbias, and the longer diode's higher
       threshold lowers pbias. The weaker stages raised the ring's rms sensitivity by 44%, while the
       bias chain's flicker term did not move.
     - None kept. The mirrors stay at their first lengths.
   * - A sub-MHz RC filter on the ring's bias lines cannot be added.
     - Pbias and nbias carry the control current, so a 300 kHz pole would cost 81 degrees of phase at
       the 2 MHz crossover.
     - None. The tuning path's own pole is at 470 MHz.

The tuning sweep runs in one interactive ngspice, which reads the kit once and is sent one point at a
time. Each band's lowest control runs 20 ns, and its other points stop once three whole cycles at that
slowest frequency follow the 10 ns of settling (five at band 4 and 0.80 V, where the vreg current is
read). Only v(out), the vreg current and the bank plates are saved. The ring bench went from 56.5 to
45.1 and 46.1 CPU-s at ff_cold (extracted ring, drawn-ring configuration) and from 52.5 to 41.8 CPU-s
at tt (full configuration, ring extracted in the build). The frequencies moved by at most 0.04%, the
gains by at most 0.17% and the bank's forward bias by 0.2 mV (83.69 to 83.48 mV at ff_cold, 99.64 mV
unchanged at tt). Against a reference sweep of 26 ns points at 10 ps steps with five cycles (ff_cold,
extracted ring) the bench now reads the frequencies up to 0.30% low, the gains up to 0.64% low and the
forward bias 0.34 mV high. The 20 ps step accounts for most of that, because the sweep before this
change read 0.28%, 0.54% and 0.56 mV. Gmin stepping straight away (``noopiter``) did not shorten the
runs (14.3 CPU-s against 13.6 without it, bands 0 and 7 at ff_cold, extracted ring), because the
operating point takes about 5% of a point's Newton iterations and its transient the rest, nearly all of
it on the 20 ps step cap. Device bypass saved only 4% on the same run and was not kept.


Ring layout
-----------

The first drawing kept the schematic's sizes. Its extracted netlist ran the ring at 0.69 of the
schematic at the top of the range and 0.86 at the bottom (ring bench at ss_hot, schematic with its
6 fF wire estimates on each ring node).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ring bench figure
     - ss_hot, schematic
     - ss_hot, extracted
     - ff_cold, schematic
     - ff_cold, extracted
   * - Band 0 to 7 at 0.80 V (MHz)
     - 538 573 622 667 748 810 904 987
     - 467 480 507 523 580 597 648 670
     - 928 974 1043 1100 1213 1287 1404 1500
     - 798 813 846 866 937 957 1017 1043
   * - f_min / f_max (MHz)
     - 456.1 / 1120
     - 392.3 / 772.9
     - 721.6 / 1891
     - 612 / 1357
   * - Kvco min / max (MHz/V)
     - 147 / 350.8
     - 134.7 / 273.1
     - 300.9 / 849.7
     - 286 / 671.5

The ring was then re-sized on its extracted netlist in three attempts, each run through the ring
bench at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - f_max at ss_hot (MHz)
     - f_min at ff_cold (MHz)
     - Kvco min at ss_hot (MHz/V)
   * - Stage devices and bank units x1.5, mirror 1:3
     - 938.5
     - 643.8
     - 142.9
   * - As above with the bias diodes narrowed (mirror 1:3.75)
     - 981.4
     - 723.8
     - 124.1
   * - Sources 201.6/100.8 um with diodes 60/30 um (mirror 1:3.36), 3.2 um bank units (kept)
     - 1017
     - 711.8
     - 133.8

The kept sizes meet the highest-frequency row (at least 1000 MHz at every corner) and the lowest
(at most 800 MHz). The top of the planned coverage, 1.05 GHz at ss_hot, is missed by 33 MHz, so the
margin at that end is 1.7% in place of 5%. On the bare schematic the same sizes run far too fast at
ff_cold (f_min 831.5 MHz), so every bench of the ring must simulate its layout.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - LVS found vdd shorted to out.
     - For L under 0.26 um with more than one finger, the kit's generator alternates the gate
       contacts top and bottom, across the path of the drain and source wires.
     - Those devices are drawn as single fingers (nf = 1 in the schematic), and the script refuses
       such a device.
   * - MIM units were dropped from the layout.
     - Units placed before the channel height was known landed on identical copies, which Magic
       merged.
     - Each unit is parked at its own x at once and moved into its row later.
   * - The power tracks came out at minimum width.
     - ``array set width`` in Magic's Tcl runs Magic's own ``array`` command, so the width table was
       never set.
     - The table is named ``track_widths``.
   * - The first extraction ran at 0.69 of the schematic at the top of the range.
     - Ring-node wiring was 35 to 43 fF against the 6 fF estimate, and the bank plates carried 20 to
       29 fF on 80 um tracks to their switches, which spoils the bank's off state.
     - A three-level floorplan with the switches and keepers flipped under their banks (plates 7 to
       17 fF), taller stage fingers, then re-sizing.
   * - Raising the stage current alone (mirror x1.25) gave f_max at ss_hot +7% but f_min at ff_cold
       +20%.
     - At the top of the window the source devices are in triode, and narrower diodes lower pbias
       and compress the top of the control characteristic.
     - The source devices and diodes scale together, and a larger bank unit keeps f_min at ff_cold
       low.
   * - A tighter stage cluster made the ring slower.
     - Merged vreg wells put n-well capacitance under the input gate wires.
     - Separate wells for each stage.
   * - The extracted ring took 215 CPU-s in the ring bench at ss_hot against 100 for the schematic,
       and the loop bench 1330 to 1420 CPU-s a corner, near the 25-minute limit of a bench run.
     - Magic writes every finger as its own device, so ngspice evaluated 98 transistors in place of
       the schematic's 55.
     - The project extracts the ring itself with Magic's conservative merge, which joins fingers of
       equal width and length into one instance with m. The ring bench then took 94 CPU-s at ss_hot
       with the same figures (f_min 457.4 against 457.9 MHz, f_max 1017 against 1017 MHz), and
       signoff checks this netlist against the schematic and against its own capacitance.

Pump layout
-----------

The pump is drawn in sixteen rows, each with its routing channel underneath, in 318 x 252 um. The
PMOS mirrors, the NMOS mirrors, both cascode rows and the DAC are placed as interleaved units with a
shorted dummy at each row end, and the steering switches sit between the up and down drivers on one
side and the idle node's capacitor on the other. On its extracted netlist the pump's largest up/down
mismatch over the window at codes 8, 32 and 63 is 0.22 to 0.73% at tt, 0.42 to 0.73% at ss_hot and
0.34 to 0.84% at ff_cold (cp bench, five mismatch samples at each corner, extracted layout), against
0.37 to 0.54% at tt on the schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - LVS refused the schematic.
     - Its 89 estimated wire loads are ideal capacitors, which no layout can hold.
     - The wire loads are taken out of the pump's schematic, as they were from the ring's, because
       the drawn wires take their place and every bench simulates the extracted pump.
   * - The idle node's 36 x 36 um MIM came out 30 x 30 um and unconnected.
     - The kit's generator caps a MIM side at 30 um, and the top plate's riser started from the
       asked size.
     - Two 30 x 21.6 um units in parallel, whose areas LVS adds, and a riser placed from the drawn
       plate.
   * - LVS found each mirror at a quarter of its width.
     - Unit names restarted in every row, and Magic kept one instance of each name.
     - One unit count per device across all rows.
   * - The finger merge stopped on a junction perimeter written as 1.99148k.
     - Magic writes large values with a scale suffix.
     - The merge reads SPICE scale suffixes.
   * - The extracted pump's mismatch was 1.28 to 3.89% at tt, against 0.37 to 0.54% for the
       schematic.
     - The merged instance multiplied one finger by m, and the kit's mismatch term divides by
       sqrt(l w mult), so all 64 fingers of a mirror shared one draw of a single finger's spread.
     - The merge writes the finger count as mult too. The drawn ring's merged netlist carries it
       as well.
   * - DRC found the MIM plates too close to metal3 straps, and thin via enclosures where a
       resistor tap at the top of its bars drops on metal2.
     - The straps kept 1 um from the plates against the 1.34 um rule, and the drop's metals ended
       0.02 um past its vias.
     - Straps keep 2 um from the plates, and the drop's metals extend 0.12 um past each via.

Extracted pump in the loop
--------------------------

Every bench of the clock simulates the pump from its extracted layout, as it does the ring. The
pump's schematic no longer carries estimated wire loads, and LVS compares the layout against its
plain netlist. The pump bench's mismatch probes leave the pump out, because Magic numbers its
devices anew. The pump is the first block of every deck, so it takes the first draws of the seed,
and the bias's probe reads the same in every deck only if the pump took the same number of draws.

The figures below come from one run of each bench with the ring and pump extracted and every other
block from its schematic (``signoff sim signoff/txpll.toml BENCH --corner C -j 1``), against the
same runs with the pump's schematic and its wire loads. The pump and fractional-spur benches draw
other mismatch for the extracted pump, so their samples do not pair.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Schematic pump
     - Extracted pump
     - Extracted, 77 fF reset MIM
   * - Largest up/down mismatch at tt, pump bench, five samples (%)
     - 0.11 to 0.43
     - 0.085 to 0.37
     - 0.085 to 0.37
   * - Reference spur at tt, pump bench, five samples (dBc)
     - -101.4 to -93.7
     - -103.1 to -96.2
     - -94.4 to -89.8
   * - Fractional spur at tt, two samples (dBc)
     - -42.1, -43.4
     - -33.4, -33.2
     - -40.8, -40.7
   * - Charge step at tt and ss_hot, model bench (ps)
     - 7.15, 14.15
     - 35.57, 42.94
     - 5.88, 16.49
   * - Detector reset pulse at tt and ss_hot, model bench (ps)
     - 212, 279
     - 210, 279
     - 406, 543
   * - Jitter at tt and ss_hot, model bench (ps)
     - 12.40, 9.85
     - 13.00, 10.36
     - 12.36, 9.86
   * - Phase margin at tt and ss_hot (deg)
     - 55.75, 52.06
     - 55.74, 52.06
     - 55.74, 52.06
   * - Loop at tt: largest phase error (ns), v(ctrl) drift (mV), model agreement (%)
     - 1.819, 0.067, 10.0
     - 1.833, 0.148, 11.4
     - 1.829, 0.235, 13.4

Every row these runs judge is met in all three columns but the charge step, and the fractional
spur, a stretch row missed before. The longer reset keeps both pump currents on for about 200 ps
more each cycle, so the pump's mismatch reaches the filter for longer. The reference spur rose by
about 5 dB and the fractional spur by 1.3 to 2.7 dB against the schematic pump, and the loop model's
agreement with the transistor loop moved from 10.0 to 13.4% (at most 20%). The extracted pump with
the longer reset also costs CPU at tt: the pump bench's five samples took 152 against 114 CPU-s, the
two fractional-spur samples 127 against 107, the model bench 168 against 134 (173 against 150 at
ss_hot) and the loop bench 944 against 818.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - With the extracted pump the charge step was 35.6 ps at tt and 42.9 ps at ss_hot (model
       bench, against 20 ps), and the fractional spur -33.4 and -33.2 dBc at tt (two samples, was
       -42.1 and -43.4 dBc).
     - The drawn switch nets hold more capacitance than their estimates: the gate nets su1, su2,
       sd1 and sd2 6.8 to 8.7 fF against 2 fF, and the switch sources np and nn 108 and 67 fF
       against 6 fF. The switches then settle for longer than the 210 ps reset pulse, so the charge
       of a pulse still grows past it. On the charge-curve development bench (tt, without mismatch)
       the step was 35.9 ps, 14.1 ps without the np and nn capacitance, 5.5 ps without the gate
       nets' capacitance and 4.2 ps for the schematic. Drivers 1.5 times wider on the up switches'
       gates left it at 35.7 ps.
     - A 6 x 6 um MIM (about 77 fF) on the detector's reset net holds the reset for 406 ps at tt
       and 543 ps at ss_hot, so both pulses settle before they end. A 4.5 x 4.5 um MIM (43 fF) was
       tried first and gave 8.64 ps at tt but 18.94 ps at ss_hot.

Phase detector
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first reset pulse was 634 ps at tt.
     - Five gates of reset logic, the flip-flop's two-gate clear path and a heavy load on its output.
     - One OAI gate folds the AND and the enable, with no delay inverters.
   * - The static detector had 96 MOSFETs.
     - Six-NAND flip-flops and separate output paths.
     - A dynamic arm node and a static state node held by a weak keeper on each side, 48 MOSFETs,
       about 2.2 times less CPU per detector.
   * - The reset pulse of the dynamic detector was 1.26 ns, then 458 ps.
     - The OAI and reset inverter at L = 0.5 um drove 11 fF, and the clear PMOS fought the set stack
       while a narrow NMOS cleared the arm node.
     - Minimum-length reset gates, a 1 um arm-clear NMOS and a 4 um clear PMOS (213 ps at tt).
   * - True and complement outputs were 46 ps apart, crossing at 1.53 V.
     - Long keeper gates loaded the tap inverter.
     - Keepers at L = 0.3 um and a 1/2 um tap inverter.
   * - Up and down were 13.1 ps apart at the slow corner.
     - The pump's switch loads differ, and the OAI's series PMOS order adds about 4.5 ps.
     - The up state drives the lower series PMOS (8.5 ps).
   * - A reset's end could push charge into a cleared arm node while the clock is high.
     - The reset PMOS sat next to the arm node. Found by reading the schematic, not in simulation.
     - The clock PMOS sits next to the arm node.
   * - With the pump as its load, up and down were 16 ps apart at tt, 27 ps at ss_hot and 33 ps fast,
       hot and at 1.71 V, and 36 to 60 ps with v(ctrl) at 1.30 V.
     - Up and upb drive the pump's lvt 8/0.35 PMOS switches, about 4.7 times the gate area of the NMOS
       switches on down. Their channels sit at v(ctrl), so the charge moved before the up edge reaches
       mid-rail grows with v(ctrl).
     - Output drivers of twice the width, and a 3.0/0.35 lvt PMOS dummy gate on dn and on dnb. The
       skew is now within 8.2 ps at 0.80 V and within 17.3 ps from 0.45 to 1.30 V at every corner and
       crossing run.
   * - Dummy gates the size of the pump's up switch swung the skew to -49 ps.
     - A dummy with its channel at vdd is inverted from about 1.4 V down, while the real switch at
       0.80 V inverts only below about 0.4 V, so the dummy carries about three times the charge.
     - The dummy's width was set on the detector bench, 3.0 um with the wider drivers.
   * - The reset pulse fell to 140 ps at ff_cold with v(ctrl) at 1.30 V.
     - The up edge, slowed by the switch's channel charge, shortened the overlap of up and down.
     - The same wider drivers and dummies (160 ps).
   * - With the pump as load at ss_hot, up and upb crossed 26.8 ps apart at 0.80 V and 46.9 ps apart at
       1.30 V, at 0.29 to 0.30 of the supply, and dn and dnb 22.5 ps apart.
     - The up switch's channel sits at v(ctrl), so up's rising edge slows as v(ctrl) rises while upb's
       falling edge hardly moves. A change of delay alone could not cover the window.
     - A 9.6 um up driver PMOS, a 2.0/0.6 um pass gate on up, a 3.6/1.3 um upb driver, a 0.82 um tap
       NMOS and a 0.5 um pass NMOS on dn. The true and complement outputs now cross within 14.3 ps, at
       0.43 to 0.63 of the supply, at tt, ss_hot and ff_cold from 0.45 to 1.30 V, with up/down skew
       within 13.9 ps and a reset pulse of 181 to 275 ps (development bench, 50 MOSFETs as before).
   * - A 9.6 um up driver on its own left up's falling edge 48 ps behind upb.
     - Its gate slowed the pass gate's rising edge.
     - The wider pass-gate PMOS and the narrower tap NMOS above.
   * - The net pulse width at 1 ns of phase error is 39.8 ps off at ss_hot (45.0 ps with v(ctrl) at
       0.45 V), against the development bench's 30 ps. Before the resize the same check failed at -1 ns
       (31.0 ps, and 50.2 ps at 1.30 V).
     - Long pulses outlast short ones, see the next entry.
     - See the next entry.
   * - The net charge per cycle of the detector and pump steps between small early and small late
       phase errors, while the static up/down mismatch is under 0.3%. Taken as the gap at zero between
       lines fitted through 0.3 to 2.5 ns on each side (the fractional-spur bench's measure), the step
       is 56.3 ps at tt and 97.1 ps at ss_hot (0.80 V, code 30). The mean offset over 0.05 to 0.2 ns on
       each side reads 27 to 52 ps at every corner from 0.45 to 1.30 V. A sampled-loop model with the
       measured charge curve puts this at -28 to -37 dBc of fractional spur.
     - A pulse cleared about 210 ps after it is set has not settled. The up driver's gate, behind a
       0.6 um pass NMOS, still sits at 0.35 V because the rising output holds it up through the driver's
       gate capacitance, and dn still sits at 1.50 V. A settled pulse therefore falls 19 ps (up) and
       10 ps (dn) later than a short one, and the pump's switches add 3 to 10 ps.
     - Three attempts were measured on the charge curve at tt and none was kept. A 1.0 um pass NMOS on
       up gave 55.9 ps. The same with a stronger upb driver and wider dn devices gave 48.1 ps. A reset
       inverter NMOS narrowed from 1.5 to 1.1 um, which lengthens the reset pulse to 239.9 ps at tt and
       294.0 ps at ss_hot, gave 52.7 ps at tt and 87.8 ps at ss_hot. The fourth attempt, kept, is the
       next entry.
   * - The step of the entry above, taken apart on single events at tt: the detector gives 31 ps of it
       and the pump's up switches about 17 ps. Up fell 7 ps before dn after a short pulse and 22 ps after
       it after a long one.
     - A pulse ended through the state node, the pass gate and the output driver, so its end depended on
       how far those nodes had settled. A short pulse is cleared when u_y still sits at 0.12 V.
     - The outputs fall on the reset itself, through a NAND2 into up and dn and a NOR2 into upb and dnb.
       The reset AND works on the state taps with the enable and drives an inverter, a matched pass gate
       and the two clears, so the output timing no longer depends on the pulse length (within 3 ps) or on
       v(ctrl) (within 1 ps). The pass gate and the output dummies are gone (68 transistors, was 50).
       With the pump's switch drivers below, the step is 1.25, 1.35 and -9.5 ps at tt, ss_hot and
       ff_cold on ``benches/dev/charge_curve.py``, and 7.2, 14.2 and 0.3 ps on the ``model`` bench's
       charge curve in CI (schematic). Reset pulse 212.7, 278.1 and 169.8 ps.
   * - The development bench's bend check still fails at every corner (-13.3 ps at tt, -10.4 ps at
       ss_hot, 14.4 ps at ff_cold at 50 ps).
     - It repeats one error every cycle, so the idle node sits off v(ctrl) and the check reads the
       curve's even bend, which the sampled-loop model puts at -59 dBc of spur.
     - None. The check was left as it is.

Charge pump
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The up current fell 1.5% at 1.35 V and code 63.
     - A 2 um up switch dropped 170 mV and pushed the cascode into triode.
     - Wider switches (PMOS 8 um, NMOS 4 um) and a higher PMOS cascode bias.
   * - The current converter's amplifier had 5.5 mV of offset.
     - Its lvt mirror load had a large drain-voltage mismatch.
     - A regular-threshold load, whose drain voltage matches the output.
   * - The idle node sagged 150 mV at the edge of the window.
     - The buffer's tails were too small.
     - Tails raised from 20 to 30 uA. The sag is smaller but not gone at the window's edges.
   * - Calibration had 18 mV of offset and rang.
     - The buffer's input kicked the converter's own resistor string.
     - A separate level string fed by a copy of the unit current, and a slower converter amplifier.
   * - The calibration step to 1.0 V took 382 ns at the slow corner.
     - Two lvt NMOS passes in series carried 1.0 V with about 0.7 V of gate drive at 1.71 V.
     - A PMOS pass for the 1.0 V tap and transmission gates after the first select level.
   * - The first pump had 193 MOSFETs and cost as much to simulate as a third of the loop.
     - One gating path and one cascode per DAC bit, and about 80 devices of decode logic.
     - Six binary-weighted sources switched at their gates from the code bits into one cascoded mirror,
       with the DAC turned off in calibration at the two output cascodes. 93 MOSFETs, 3.3 times less
       CPU per Newton iteration, every figure still met.
   * - ngspice ignored ``m`` and ``mult`` on res_high_po instances.
     - A limit of the simulator with this model.
     - Resistor arrays are separate instances. The multiplier works on cap_mim_m3_1.
   * - The buffer's idle node sagged 192 to 317 mV at 0.40 V at ss_hot.
     - The 4/1 fold diodes sat near 0.65 V, so the PMOS input pair went into triode, and the 3:1 output
       needed most of the pair's current.
     - Lvt 16/1 fold devices and a 6:1 output mirror. The worst idle-node error over the window is now
       33 to 55 mV, for 215 uA more supply current.
   * - The calibration pass on vcp was 1.37 kOhm at ss_hot at 1.0 V.
     - Passes of 4 and 8 um.
     - Passes of 8 and 16 um (684 Ohm).
   * - The pump bench read up/down mismatch of 0.30 to 2.62% over the window in mismatch samples at
       tt (sigma 1.9%, largest 3.9% at code 29 in ten samples of the pump alone).
     - The up current passed through a quarter-size NMOS copy and a 1:4 PMOS mirror at L = 2 um, so
       the copy's random offset was multiplied by four.
     - Three attempts missed: a 1:1 up path (sigma 1.23%, largest 2.52%), the same with mirrors at
       L = 4 um (largest 1.51%), and at L = 8 um (0.84% at tt, but 1.03% at ff_cold). The fourth,
       kept, is the 1:1 path with L = 8 um mirrors and weaker cascode bias diodes (largest 0.98% over
       60 seed and code cases, at ff_cold code 24). The mirrors' gate area grew about six times.
   * - With L = 8 um mirrors the pump lost 1.6% (tt) and 3.3% (ff_cold) of its up current at code 63.
     - The long mirrors sat in triode under the cascode bias sized for 2 um devices.
     - Weaker cascode diodes (MNCAS L from 4 to 7 um, MPCAS W from 2.5 to 0.84 um). Code 63 is now
       within 0.64% (tt) and 0.91% (ff_cold).
   * - A code change now settles more slowly (32 to 8 in 605 ns to 1%, against 210 ns before).
     - The long mirrors' gate capacitance.
     - None needed. The trim sets the code before the filter is released, and acquisition has 3.5 us.
       The trim-to-acquisition sequence was not simulated on transistors with the new mirrors.
   * - The pump bench first took 31 to 33 CPU-s a run.
     - Every DC point of the window sweep needed gmin stepping (about 540 Newton iterations a point),
       and the ripple run was long.
     - Six window points, a static-offset search from two offsets, and a four-cycle ripple run at
       reltol 4e-3 (20 to 24 CPU-s).
   * - A short up pulse delivered 17 ps less of its width than a long one, and the pump alone, driven
       from clean 60 ps edges, stepped by 13.8 ps at zero phase error.
     - Both lvt PMOS switches were off while up and upb crossed at mid-rail, so their shared node (about
       100 fF, mostly the cascode's drain) jumped 45 mV and relaxed through the switch in about 230 ps,
       into vcp or into the idle node depending on when the pulse ended.
     - A local inverter beside each switch, fast towards on and slow towards off, so both switches of a
       pair conduct through each changeover (101 transistors, was 93). The pump alone from the same
       clean drive steps by -0.4, 0.3 and -2.7 ps at tt, ss_hot and ff_cold. The DC path, the window
       mismatch and calibration are unchanged, and the reference spur is 4 to 7 dB higher (-84.3 dBc at
       worst, ``pump`` bench with five samples a corner, schematic).
   * - At the ss_rc_low crossing the trim needs codes 61 to 65 at N = 10, k = 0, and a code above 63 was
       a failed calibration.
     - The top band's gain is about 237 MHz/V there, so the count difference at N = 10 is 27 to 29.
     - A seventh DAC bit (64 units, the same doubling rule as the lower bits) and port icp6. The pump
       holds its 1% window without random mismatch up to about 80 uA at the slow corners (code 74 at
       ss_hot) and 110 uA at tt (code 88), because the up cascode and up switch lose headroom at the
       window's top. The codes above that stand on the pending list (``pump_window_high_code``).
   * - One pump bench sample at ss_hot stopped with too few ring edges.
     - 9 ns ring runs hold too few cycles of the slowest bands.
     - 11 ns runs, measured over at least three cycles.
   * - Two decks of one mismatch sample can draw different devices.
     - ngspice draws mismatch in instance order, so a deck with its blocks in another order gets
       another pump.
     - Every deck of the pump bench, and the fractional-spur bench's pump deck, lists the blocks in one
       order, and each run compares seven devices' threshold shifts between its decks and fails if they
       differ.

The pump bench saves only the vectors that it writes (the search, ripple and window runs, and
v(out) in the ring runs), and its ring runs go straight to gmin stepping as its other decks do. In
five mismatch samples at ff_cold (``signoff sim signoff/txpll.toml pump --corner ff_cold --samples 5
-j 1``, extracted pump and ring, the other blocks from their schematics) the bench took 156 CPU-s
against 188 for the unchanged bench run just before it, and every figure it prints reads the same
to the printed digits. The drawn pump's bench sweeps its three codes in one deck, which reads the
models and cells once in place of three times. Its five samples at tt (``cp`` bench, extracted)
took 59 against 82 CPU-s, with the same figures.

These cuts were tried on the same ff_cold samples and dropped:

- A ripple run bound to 20 steps a ring cycle in place of 25 took more Newton iterations, and the
  spur moved by up to 18 dB.
- Reading the ripple over the second and third cycles, so that a three-cycle run would do, gave
  spurs 1.3 to 3.7 dB higher than over the third and fourth, because the ripple has not settled.
- Ring runs measured from 2 ns or stopped at 9 or 10 ns read 0.1 to 0.7% faster (read on the
  bench's own 11 ns waveforms), because the regulator is still settling.
- Other gmin factors and source stepping did not shorten the ripple run's operating point (1033
  iterations), and Newton iteration fails at every point of the window sweep, with or without the
  1 Gohm shunts, so every point keeps its gmin stepping.


Spur benches
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The fractional spur read -53.4 dBc at k = 2 in a sample with -2.21% pump mismatch, 3.4 dB from
       the -50 dBc row, on the pump before its 1:1 up path.
     - Random up/down mismatch folds the modulator's excursion into the spur one for one (6 dB for each
       doubling). Loop gain, the reset pulse and the ring's input capacitance each move it by under
       0.4 dB.
     - The pump's 1:1 up path with long mirrors. Ten samples at tt then read -95.4 to -62.9 dBc, with
       mismatch at lock of at most 0.75% (``signoff sim`` of the fractional-spur bench).
   * - The fractional-spur bench first fitted its model to a pump that was not the one the pump bench
       measured for the same seed.
     - It built its own pump and detector decks with another block order, and ngspice draws mismatch
       in instance order.
     - It takes its calibration levels, ring runs and pump window from the pump bench's decks and
       builds its reset-pulse deck in the same block order. Both benches read identical draws in five
       samples at tt.
   * - With each sample's measured charge curve in place of its static up and down currents, the
       fractional spur reads -32.0 to -33.6 dBc at tt in ten samples, against -50 dBc, nearly the same
       at every k from 1 to 20 and 489 to 508. The bench had printed -62.9 dBc with the static currents.
     - The detector and pump's net charge steps by 49 to 55 ps of equivalent time around zero phase
       error, spread over about 0.3 ns either way (see the phase detector's notes). The loop dithers
       across zero every cycle, so the step folds the modulator's noise into lines at the fractional
       offsets. The slope mismatch of the same samples (-0.5 to -2.3%) gives only about -55 dBc.
     - A detector whose outputs fall on the reset and pump switches with their own drivers (see the
       detector and pump entries). In ten samples at tt the step is now -1.4 to 8.3 ps and the largest
       spur -45.0 to -40.7 dBc (k 503 to 505), still short of the -50 dBc stretch row (``frac_spur`` on
       the pending list). What remains is an S-shaped bend of about 10 ps across 0.3 ns either side of
       zero. Holding the loop off zero error with a bleed current or a delayed down pulse was not tried.
   * - The modulator's own quantisation read up to about -60 dBc in a fractional offset's bin.
     - Quantisation noise, not a line: it fell by 3 dB for each doubling of the record.
     - The spur is read on the difference between the run with the sample's pump and a run with a
       matched pump on the same sequence.

The fractional-spur bench leaves out the charge points at -20 and +20 ps, so its charge run holds
36 reference cycles in place of 42, saves only the vectors that it writes, and runs the sampled loop
once for all 41 values of k in place of once for each group. Re-read on the printed curves of the
ten baseline samples at tt, the two points' removal alone moved the largest spur by -0.06 to
+0.01 dB, and the single loop run gives every level to the last digit. In the bench itself each
event now follows other events at other times of the run, so the tails that it carries differ. Ten
samples at tt (``signoff sim signoff/txpll.toml fracspur --corner tt --samples 10 -j 1``, extracted
pump and ring, the other blocks from their schematics) read the step 0.15 to 0.18 ps larger and the
largest spur 0.02 to 0.21 dB higher (-41.73 to -39.72 dBc against -41.79 to -39.76). They took
436 CPU-s against 461 for the unchanged bench run just after them, on a host whose load changed
between the runs. Run back to back on a quieter host, sample 1's charge deck took 24.3 against
30.7 CPU-s (25774 against 29797 Newton iterations), and its loop model 13.8 against 17.2.

These cuts were tried on the charge run of sample 1 and dropped:

- A 500 ps step bound took 10% fewer iterations but moved the curve's points by up to 0.7 ps.
- Reltol 3e-4 took 24% fewer iterations but moved the points by up to 2.3 ps.
- One follower in place of two would leave out up to 0.33 fC (9.6 ps) that the second follower still
  carries after a 2.4 ns event.
- Leaving out the points at -1 and +1 ns took a point from each side line, and the spur read about
  2.5 dB lower. Leaving out the points at -50 and +50 ps moved it by up to 0.12 dB, and both pairs
  near zero by up to 0.31 dB.
- Running the modulator's three stages for every k side by side in numpy took 3.0 against 3.4 CPU-s.


Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Long stream runs of the divider bench stopped with "non-increasing PWL time points".
     - PWL times were written with 6 significant digits, so past 10 us a 50 ps ramp end rounded onto
       its start.
     - Times are written with 12 significant digits, and the bench refuses changes closer than one
       edge time.
   * - Every stream run stopped with "timestep too small" between 7.67 and 7.78 us of simulated time,
       naming a ratio-bit source.
     - Not found. It follows absolute simulated time rather than the stimulus.
     - Streams are split into runs of at most 700 divider cycles (about 7.1 us).
   * - A bench of the full 2000 modulator cycles takes about 85 minutes of one core a corner.
     - About 227 s of CPU per simulated microsecond for the divider and prescaler at 0.85 to 1.76 GHz.
     - CI runs every ordered pair and 100 stream cycles at each k. The 1000-cycle run at each k is the
       make target ``divider-stream``, whose results stand in ``runs/divider_stream.txt``.
   * - Running the prescaler in a short run of its own did not make the pairs run cheaper. At ff_cold
       the pairs run without it took 162 CPU-s against 174 (both on one loaded host at once) and
       3% more Newton iterations, and the prescaler's own run took 25.
     - Device bypass already skips the prescaler's idle stages, so it costs little beside the divider,
       and the stand-in for its clock input added time points.
     - The prescaler stays in the pairs run.
   * - With trtol 7, reltol 2e-3 and chgtol 1e-13 together the pairs run read one period of 8 input
       cycles as 7 at ff_cold, where a run at 10 ps steps read 8. The three settings had cut the
       Newton iterations by a quarter.
     - Truncation error on the cells' dynamic nodes. Each setting alone moved the output edges by 7 to
       24 ps against the 10 ps run, where the bench's settings move them by 2 to 5 ps.
     - The divider runs keep trtol 2 and the default reltol and chgtol. For the streams, trtol 4 and 7
       gave as many iterations as trtol 2, and a smooth clock source without breakpoints gave more.
   * - The divider bench took 6.8 to 7.6 CPU-min a corner in the last CI, about 22 of the 105 that the
       whole sign-off may take on this host.
     - Each word sequence was preceded by a run of its own to find the anchor edge, with its own
       netlist read, operating point and opening cycles, and trtol 2 held the step at 20 to 35 ps
       through most of every clock cycle.
     - Each word sequence is one interactive ngspice run. The opening word is held for the start-up and
       one output period, the run pauses, the word changes are placed from the next output edge and
       loaded into the ratio-bit sources with ``alter``, and the run resumes. Sources altered in a
       paused run set no breakpoints, so the steps no longer land on the bit ramps (the nearest points
       lie 1 to 13 ps away), which settle 0.3 ns or more before the edge that takes them. The pairs run
       at trtol 3 and the streams, whose clock is slower, at trtol 4, while the 1 GHz supply run keeps
       trtol 2. The check's tolerance is unchanged: each output edge must lie within a quarter input
       period of its launching clock edge (0.17 ns at the tt pair clock), and a change placed 0.4 ns
       from an edge counts as wrong within 0.3 ns of it, so an edge can move by 0.1 ns before a count
       changes. Against runs with a 10 ps step cap over 150 ns at tt (schematic), the output edges lie
       within 7.5 ps in the pairs (3.7 ps at trtol 2) and 7.3 ps in the k = 1 stream (3.1 ps), with 12%
       fewer Newton iterations in each. Run one after the other on the same host, the whole bench took
       278 CPU-s at tt against 364 for the unchanged bench, with 16 to 21% fewer time points (27 949
       against 33 175 in the pairs, 27 905 and 28 210 against 34 286 and 35 514 in the two streams), and
       315 CPU-s at ff_cold. At tt every figure equals the unchanged bench's (ring top 1324 MHz, pair
       clock 1456 MHz, 0 wrong periods, 0 prescaler errors). At ff_cold the ring top is 1737 MHz, the
       pair clock 1910 MHz, and no period is wrong.
   * - A clock source without breakpoints (a B source with tanh edges of the pulse's mid-swing slope)
       cut the Newton iterations on the 150 ns stretch of the pairs by 26% at the 100 ps cap and by
       38% with a 40 ps cap and trtol 3, but the output edges moved by up to 26 and 14 ps against a
       10 ps run with the same clock. In the k = 1 stream they moved by up to 42 ps against the pulse
       run.
     - Without a breakpoint at each clock corner, trapezoidal steps run across the clock inverter's
       edge at full order.
     - The pulse clock stays.
   * - Other settings on the same stretch of the pairs: trtol 4 and 7 cut the iterations by 15% and 20%
       but moved the edges by up to 10 and 19 ps. Gear took 24% more. A vntol of 3 mV or an abstol of
       100 nA changed the iterations by 2% or less. In the k = 1 stream, trtol 5 moved the edges by 15
       ps and a 250 ps step cap saved under 1%. ``gminsteps=10`` cut the pairs' operating point from
       about 7 to 3 CPU-s but left the prescaler's counter flop in its other state.
     - The steps are set by truncation error and by the clock's breakpoints, not by Newton tolerance.
     - None was taken.

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first closed loop at tt took 1779 s of CPU for 1.8 us, against a budget of 20 minutes.
     - Device evaluation dominates: about 670 MOSFET instances at about 9 us each per Newton iteration,
       four iterations a step and about 17 ps a step.
     - KLU with reltol 2e-3 and chgtol 1e-13 (about 40% less time, divider edges within 20 ps over
       40 ns), and fewer instances in the pump and detector.
   * - v(ctrl) fell 150 mV in the first 50 ns of the run.
     - The reference's first edge came 17 ns after the divider's first edge, so the detector pumped
       down for 17 ns.
     - A short run from the same preset finds the divider's first edge, and the reference's first
       edge is placed 1 ns after it.
   * - A ring started from its operating point only on numerical noise, about 5 ns in.
     - With enable high from the start, the operating point is the ring's metastable point.
     - The runs set one ring node to 0 V in the initial solution.
   * - At ff_cold the loop bench gives no figure. The whole core's operating point does not converge
       (gmin and source stepping fail), and ngspice's transient operating point did not finish within
       the bench's 40 minutes. The ring copies of the same bench converge.
     - Not found yet.
     - Open. The loop rows at every corner stay on the pending list.
   * - A device bypass (``.options bypass=1``) halved the time of a ring run but gave a wrong
       operating point (vreg 0.24 V).
     - The bypass skips re-evaluation of devices whose voltages barely move.
     - Not used.
   * - The whole core had no operating point at ff_cold, nor at ss_hot with rshunt 1e10.
     - The TSPC cells, the prescaler and the detector's dynamic nodes have no static path, and the
       detector has several DC states.
     - ``.options rshunt=1e9`` on every deck of the whole core (under 1.9 nA a node, at most 2.2 ps of
       static phase against the trimmed pump current), and a CPU limit on every ngspice run, so a stuck
       operating point fails the first calibration run within a minute.
   * - The lock figure read 10.19 ns in a locked run.
     - The divider edge of the last reference edge fell after the stop, so the divider edge before it was
       paired with it.
     - Only reference edges with a divider edge on each side are used.
   * - The model error was 81.7% at ss_hot.
     - The divider's register and chain came out of the operating point at wrong ratios (3 and 5 ring
       cycles), and those early edges latched the detector's down output before the first reference
       edge.
     - The divider's nodes are set (``.ic``) to a state taken at the same corner just after a steady
       ratio-9 edge.
   * - With that divider state at tt the detector came up with down asserted, v(ctrl) fell 180 mV
       before the first edge, and the model error was 86.5%.
     - Setting the divider's nodes moved the detector to another of its DC states.
     - The divider state is applied only where the divider does not start at ratio 9 from its
       operating point.
   * - With the extracted ring the model error at ff_cold was 21.7%. In the first 20 ns, before the
       first reference edge, v(ctrl) rose from 0.632 to 0.741 V.
     - The detector came out of the operating point with up asserted, because its dynamic flip-flops
       have more than one DC state.
     - Every deck of the whole core sets the detector's flip-flops to their reset state (``.ic``).
   * - The 20-cycle mean of the detector's phase error never came within 50 ps of its final value at
       k = 254.
     - The modulator's own ripple in that mean is about 100 ps.
     - The settling test takes the ring's phase against N + k/509, which is the detector's error with
       the modulator's accumulated excursion taken out, so a late divider still reads positive.
   * - The preset step applied was not the step stated (25.5 mV in place of 50 mV at ss_hot).
     - The lock voltage came from ring copies, not from the core.
     - The lock voltage and gain come from the core at the pump's calibration levels, and the bench
       prints the step as applied (50 to 54 mV and 0.97 to 1.00 ns).
   * - The loop bench took 18.5 to 21.2 CPU-min a corner, and on a host 1.73 times slower its settling
       run stopped at its 1400 CPU-s limit at tt and ss_hot.
     - The 50 mV preset settled in 1.04 to 1.67 us, so with the 1 us lock window the run had to last
       2.7 us at 50 steps a ring cycle.
     - A 1 ns phase step alone with every filter node at the core's own lock voltage, which settles in
       about 0.15 us, and a 1.25 us run at 30 steps a ring cycle. The CPU limits are guards of at least
       six times the slowest run seen (3000 CPU-s for the settling run).
   * - With a phase step alone the calibrated lock voltage was itself a frequency step of 3 to 5 mV.
     - The parabola through the three calibration levels misses the lock (-3.2 mV at tt, +5.4 mV at
       ss_hot, +5.2 mV at ff_cold).
     - The state run holds the filter at the calibrated voltage with the pump at code 0 and measures
       the ring, and one Newton step with the calibration's slope gives the lock, within 0.4 to 0.7 mV
       of the final v(ctrl).
   * - Started from its operating point the ring ran 5% fast for 10 ns, then 0.2% slow for 20 ns.
     - The regulator comes out of the operating point unloaded and takes up the ring's current.
     - The settling run starts from every node of the ring, its regulator and the divider as they stood
       1 ns after an edge of the divider's steady reset-ratio cycle in the state run, and takes the
       first divider edge from that run.
   * - At 25 steps a ring cycle ff_cold needed 7.9 Newton iterations a point, more in all than at 50.
     - The step control rejects steps near the ring's edges.
     - 30 steps a cycle. Against 70 steps the ring runs about 0.25% slower, and calibration and lock use
       the same deck, so the lock voltage moves by 4.5 mV at tt and the lock figures do not.
   * - Solver options did not cut the settling run at ff_cold, which takes 211296 Newton iterations
       over 34059 time points (6.2 a point) and 435 CPU-s on a quiet core.
     - The iterations barely follow the tolerances. On a calibration run reltol 1e-2, vntol 1e-3 with
       abstol 1e-9, and trtol moved them by under 8%, gear added 17%, and 35 or 40 steps a ring
       cycle added 3% to 7%. The divider, prescaler and buffer switch within one step, so each point
       needs about six iterations where a ring of kit inverters at the same step needs 3.7. The
       divider holds about 1000 of the core's 3229 equations and a fifth of its iterations. A device
       bypass cut the time by 30% but moved v(ctrl) by 8.9 mV and the ring's edges by 0.5 ns in 150 ns.
     - Not found. The bench's calibration was cut instead. The block bench's band table, scaled to the
       core at the band it picks, gives every search count that it fixes within 0.3%, so at ff_cold
       the core runs three calibration runs in place of six.
   * - Model agreement compared only settling time and peak deviation of the windowed frequency, so
       models with C3 or C2 three times too large passed.
     - Neither figure sees damping.
     - A third figure, the RMS difference of the 20-cycle means of the output phase over the first 50
       windows, in percent of the transistors' own (``phase_trajectory_error_pct``). The row takes the
       largest of the three. C3 × 3 reads 30.7% and C2 × 3 29.5% in the unit test, the true model 0%.
   * - Unwindowed, the phase trajectory differed from the model's by 20.6% at ss_hot (11.5% at tt).
     - The ring's phase follows v(ctrl) about 7 ns late (an ideal 1 ns pulse into the pump-off core),
       probably through the bias mirror of the ring, and the sampled model leaves that out.
     - The 20-cycle window takes it out (12.1% at ss_hot). The delay is worth about 5 degrees of margin
       at ss_hot that the model's phase margin does not see. The worst margin, 52 degrees at ss_hot,
       keeps more than that above the 45 degree row.
   * - The loop bench took 1664 CPU-s at ff_cold on a loaded host (``signoff sim signoff/txpll.toml
       loop --corner ff_cold``, schematic with the ring and pump extracted), over the 14.4 CPU-minutes
       a run may take. Its calibration, state and settling runs took 240795 Newton iterations and
       1493 CPU-s of it, at about 6 ms an iteration against 2 ms on a quiet core.
     - The settling run holds 85% of the iterations and was cut only by its stop. A coarser or finer
       time step cost more (27 and 34 steps a ring cycle took 4.8% and 4.5% more iterations than 30
       over the first 150 ns), and itl4 = 20 changed nothing, because every rejected step was
       rejected on truncation error.
     - Where the band table, unscaled and within 1.5%, already settles the search, the core runs the
       table's band at cal 1 and cal 3 first. The table, scaled to those runs and read at their mean
       level within 10 mV, then decides the search without a cal 2 run, and gives the first lock
       voltage, which the state run's Newton step corrects as before. At ff_cold this leaves out one
       calibration run, at tt the table leaves the search open and the bench counts as before. With
       the settling run stopped at 1.22 us in place of 1.25 us, the same ff_cold run then took 227111 iterations (5.7% fewer) in
       these runs and 943 CPU-s in all, 870 of them in these runs, on a host less loaded (3.8 ms an
       iteration). Band 0 and pump code 23 are unchanged. The lock figure
       moved from 1.825 to 1.843 ns, the drift from 0.107 to 0.021 mV, the model error from 14.3 to
       13.4%, the settle margin from 1.091 to 1.061 us with the stop, and the step as applied from 0.979
       to 0.989 ns, because the state run now lies 2.5 mV from the lock in place of 5.4 mV. The final
       v(ctrl), read over a window that ends 30 ns earlier, came 0.19 mV below the preset in place of
       0.01 mV. At tt (``--corner tt``, same netlists) every row was met with a settle margin of 1.041 us at a
       settling time of 0.17 us. That leaves 41 ns for a corner that settles later, so the stop went
       back to 1.25 us, which costs about 2% of the settling run.
   * - Calibration runs of 40 ns in place of 50 cut about 1700 iterations each at ff_cold, where the
       ring's frequency moved by under 0.02%. At tt band 3 counted 64.99 at 0.80 V over 30 to 40 ns and
       65.02 over 30 to 50 ns, so the search kept band 4 in place of band 3. The ring there ran 0.1%
       faster over 35 to 40 ns than over 30 to 35 ns.
     - The band search at tt turns on 0.01 counts, so a shorter window can move the band it keeps.
     - The calibration runs stay at 50 ns.
   * - The settling run's operating point took 2383 Newton iterations and 59 of the run's 752 CPU-s at
       ff_cold (``signoff sim signoff/txpll.toml loop --corner ff_cold``, schematic with the ring and pump
       extracted), 24.6 ms an iteration against 3.4 ms in the transient.
     - The run holds 185 nodes of the ring, its regulator and the divider (``.ic``), and ngspice clears
       the row of every held node by a search over all nodes at each load, so the load time is 7 times
       that of a transient iteration. Plain Newton and dynamic gmin stepping in steps of 10 both failed,
       and true gmin stepping finished the solution.
     - The settling run goes straight to dynamic gmin stepping in steps of 1.5 (``.options noopiter
       gminfactor=1.5``), which took 260 iterations and 6.4 CPU-s on the same deck, with every node
       voltage ngspice prints the same to six digits. Steps of 2 and 4 took 439 and 435
       iterations, and noopiter alone 2282. In the whole bench at ff_cold the operating point then took
       260 iterations and 6.3 CPU-s, the settling run 677 CPU-s in place of 752 and the bench 857 in
       place of 909 CPU-s. The first divider edge (9.595 ns), v(ctrl) at the start and every figure
       the bench prints read the same, apart from the sixth digit of the drift (0.101871 and 0.10187 mV)
       and of the v(ctrl) step (0.0699776 and 0.0699782 mV).
       The calibration and state runs keep the default steps, because their divider and prescaler
       are free and have more than one DC state. There the option cut the operating point from 1137
       and 1030 to 721 and 699 iterations, about 1 CPU-s each. A state run stopped at 60 ns in place of
       70 ns would save about 5 CPU-s and move the lock voltage by 0.03 mV (read on the state run's own
       waveforms at ff_cold), but it was not run at the other corners.

Bias, regulator and output buffer
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The bias core collapsed at ss, -40 C (0.8 uA, vref 0.59 V).
     - NMOS at W/L 0.5 and PMOS at W/L 2 needed more headroom than 1.71 V gives.
     - NMOS W/L 4, PMOS W/L 8.
   * - The start-up circuit never released.
     - Its 1/1 sense device could not pull the start-up node low with nb near 0.6 V.
     - A wider low-threshold sense device.
   * - The bias stuck at ss, -40 C, 1.71 V (vref 0.32 V).
     - The start-up pull clamped pb to nb.
     - The pull goes from pb to vss and is weakened to 0.42/1, for a start-up peak of at most 134 uA.
   * - ngspice stopped at the slow corner.
     - A 0.42/20 PMOS falls in a model bin whose parameters are invalid there.
     - L = 8 um.
   * - The first regulator rejected only 15 dB at 10 MHz and peaked at 56 MHz.
     - The pass device's output resistance was about 1 kOhm and the two-pole loop had 25 degrees of
       margin.
     - A 2000/1 pass device, a 160 uA amplifier, and a zero from 500 Ohm in series with the output
       capacitor.
   * - The regulator amplifier's tail was in triode at tt.
     - Too short a tail mirror.
     - Tail mirror length 0.5 um.
   * - The buffer's rise was 109 ps at ss.
     - Too narrow an output stage.
     - Output stage 3.6/9 um.
   * - The regulator's tail had -3.9 mV of margin to saturation at ss_hot.
     - Its current density was too high.
     - The same 160 uA at half the density (+39.8 mV). A wider input pair gave 77 mV but only 27.9 dB of
       supply rejection, because of the feedback divider's pole.
   * - The duty cycle at the serializer input reached 52.95% at ss_hot over ten mismatch samples, 0.05%
       inside the stretch limit.
     - The squaring stages were open loop, so each stage's threshold and drive mismatch (about 0.6% rms
       in the buffer and 0.7% in the restorer) and the restorer's drift with the corner (+1.3% at
       ss_hot, -1.5% at ff_cold) added straight into the duty.
     - A duty corrector in the buffer: helper devices beside the first inverter, weighted by a control
       voltage that a five-transistor amplifier integrates from the averaged output against vdd/2
       (49.0 to 50.6% over ten samples at every corner).
   * - A starved first stage, with the control devices in series, swung from 22 to 79% over 0.1 V of
       control voltage.
     - The series device set the whole drive near its threshold.
     - Helper devices in parallel with a fixed main inverter (47 to 55% over 0.3 to 1.5 V), which also
       keeps the clock passing at any control voltage.
   * - The first corrector settled at 48.4% with no mismatch at ss_hot.
     - The averaged output kept 0.33 to 0.43 V of ripple, and the amplifier's resistor tail followed
       it and rectified it into 21 to 31 mV of offset.
     - A second RC section (0.06 to 0.1 V of ripple) and a current-source tail (49.91 and 50.02%).
   * - At ff_cold one sample drove the corrector to its limit (control at 1.70 V, 48.99%).
     - Helpers of the main devices' size gave only about 1.8% of reach there.
     - Helpers twice the main devices (control 1.04 V in that sample).
   * - A quieter corrector, with its divider and bias resistors at L = 60 um, settled in 80 ns at
       ss_hot.
     - Lower amplifier transconductance.
     - Not kept. The corrector draws about 104 uA from vdd, also while the clock is disabled, because
       the buffer has no enable port.
   * - With every source counted, the bias and regulator noise on vreg (329, 206 and 46 nV/√Hz at
       100 kHz, 1 MHz and 10 MHz at tt) gave 24.5 to 33.1 ps of jitter through the ring's supply gain
       (``model`` bench, model estimate).
     - About 98% of it at 1 MHz was the bias's vref noise times the regulator's noise gain of 1.8.
     - vref reaches the pair through a 1.6 MOhm res_high_po and a 17 pF MOS capacitor (about 6 kHz).
       The noise gain stays 1.8, because a pair at 1.35 V would leave no drain headroom under the pass
       gate. vreg now carries 37.9, 12.0 and 12.3 nV/√Hz at tt (39.1, 14.9, 15.9 at ss_hot and 38.2,
       10.0, 9.6 at ff_cold), and the term is 2.3, 2.7 and 1.8 ps.
   * - With the reference filtered, the regulator's own noise still put 35 to 48 nV/√Hz on vreg at
       10 MHz.
     - Thermal noise of the 7.5 kOhm divider units, times the noise gain, and the pair.
     - A divider of 300 kOhm units (0.5 uA) bypassed by 11 pF and 8.3 pF in its own ratio, so its noise
       falls above 13 kHz, and an lvt 160/1 pair in weak inversion from a 240 uA tail. A 20 um switch
       between filter and pair, because its channel noise is in series with the reference (a 1 um
       switch added 12 nV/√Hz).
   * - The regulator's phase margin fell to 35 degrees with the new pair.
     - Its gm raised the crossover from 28 to 43 MHz, where the output network lags 30 to 36 degrees.
     - 14 pF on the pass gate, crossover 20 to 26 MHz, 53 to 57 degrees and 19.6 to 21.2 dB of gain
       margin at 1.71 V.
   * - Supply rejection at 10 MHz fell to 29 to 31 dB.
     - The earlier 34 to 49 dB rested on vref ripple that partly cancelled the feedthrough to the pass
       gate, and the filter removed it.
     - 0.45 pF on the mirror node, so the mirror supplies the gate node's ripple current (45.4 to
       53.2 dB with the ring as load at 1.71 V), and a filter on the tail gate (0.5 MOhm, 2 pF) so the
       bias current's noise does not reach vreg at 10 MHz.
   * - The filtered reference took about 2 us to charge from the bias's 10 uA, and after a fast start
       the capacitive divider held a 1% ratio error for 13 us.
     - 17 pF charged from vref, and the pair's gate charge is not linear, so the bypass capacitors
       charge off ratio.
     - A start pulse of 1.2 to 1.7 us after enable (kit resistor, MOS capacitor and gates) feeds the raw
       vref to the pair, shorts the tail filter, and lets two replica dividers of 1.3 kOhm units charge
       the filter and set the feedback node. Their 230 uA fades over 0.3 us. vreg settles within
       0.48 to 0.72 us of enable (``benches/dev/reg_tb.sp``, schematic regulator and bias, extracted
       ring), and the regulator draws about 260 uA of its own.
   * - With lvt loads the amplifier's offset (-1 to -5 mV) moved vreg by up to 9 mV when the pair
       switched from vref to the filter.
     - A mismatch of the loads' drain voltages.
     - Regular-threshold PMOS loads (offset under 1 mV).
   * - The duty bench took 33 to 42 CPU-s a sample at ff_cold (6.1 CPU-min for ten samples, extracted
       ring), 15 to 19 of them in the band scan, whose first round ran all eight bands.
     - The choice reads only the bands nearest each target at 0.80 V, and the final runs' 20 ps step
       was finer than the duty needs.
     - The scan bisects the bands at 0.80 V, because frequency rises with band, and runs a band only
       where its neighbours leave room for it to lie nearer the target than a band already run. It
       chose the same band and v(ctrl) in all ten samples with 6 or 7 runs in place of 9 to 11. The
       final runs take 30 ps steps. 20 to 25 CPU-s a sample (3.7 CPU-min for ten), duty 49.15 to
       50.28% against 49.16 to 50.33%. The step moved each sample's duty by -0.11 to +0.05%, the ring by
       up to 0.2%, and read the 20 to 80% edges 3 to 5 ps slower.
   * - The supply bench took 5.8 CPU-min at ff_cold (extracted ring and pump), 62 CPU-s of it in a pump
       run at every code with .noise, 39 in the preset run and 177 in the ripple run.
     - The shaping factor reads the pump current at the calibration outcomes' codes alone and no pump
       noise. The idle pump cost half of each preset step (0.01% on the ring). Three ripple cycles
       were one more than the sine fit needs.
     - The pump is run at the outcomes' codes alone (2.3 CPU-s), the preset leaves the pump out, and
       the ripple run holds two cycles after the same 0.15 us. 3.9 CPU-min, with the same band, code
       and shaping factor (1.1397). Jitter read 6.97 ps against 6.83. Two cycles of the earlier run's
       own waveform read the free-running figure 0.07% higher, and the rest follows v(ctrl) starting
       0.14 mV lower, to which the figure is as sensitive as under Repeatability. Rejection 42.7
       against 42.9 dB, and v(ctrl)'s drift, now taken over one ripple cycle, is half as large.
   * - 30 steps a ring cycle in the supply bench's ripple run saved only 8% of its CPU (ff_cold).
     - Step-size control already sets most steps (10174 points, 804 of them rejected).
     - Not kept, and 40 steps a cycle stay.
   * - Shorter settling before the duty bench's measured window (35 ns in place of 50 ns) held the
       duty within 0.01% at ff_cold but not at ss_hot.
     - At ss_hot the corrector rings for longer, and two samples read up to 0.07% off, with a drift of
       up to 0.17% across the window, from 35 ns (within 0.03% from 40 ns).
     - Not kept, and the window still starts at 50 ns. In the supply bench a ripple window from
       0.10 us read within 0.5% at ff_cold, but 10% high at ss_hot, where the regulator still
       recovers from the ring's start, so it still starts at 0.15 us. The two-cycle bench at ss_hot
       read 10.47 ps of jitter (three codes, band 6, shaping 1.1046) in 3.4 CPU-min.

Loop model and behavioural loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The model took 52 s of CPU for 400 cycles.
     - OpenBLAS worker threads spun on the small matrix exponentials.
     - The model keeps BLAS on one thread.
   * - XSPICE gates were 1 ns late.
     - The gate and flip-flop models default to 1 ns delays.
     - Every gate, flip-flop and bridge sets its delays.
   * - The first divider cycles of the behavioural loop did not match the modulator.
     - The RTL holds ratio 9 from reset until its first falling edge.
     - The model takes the reset ratio as an offset held until that edge.
   * - The model's loop gain was 10% high at N = 9, k = 508.
     - The open, sampled and closed loops divided by N, not by N + k/509.
     - The whole ratio everywhere, with a unit test of the 10% step.
   * - One missed lock in the sequencer's run voided every model row of its corner.
     - A bench that exits non-zero voids all its figures, yet a missed lock is a result.
     - A case that does not lock within 100 us prints 100 us, which fails the lock-time row, and only a
       crash stops the bench.
   * - The trimmed gain error read -20.5% at ss_hot and +28% at ff_cold.
     - It was taken on Icp Kvco, but the pump's unit current follows the resistor corner by design.
     - The error is taken on Icp R1 Kvco / (N + k/509), which sets the crossover (+8.2% and +8.3%).
   * - Once every source was counted, the jitter row failed at every corner: 31.2 ps at tt, 34.4 ps at
       ss_hot and 29.5 ps at ff_cold, against 12.0, 9.4 and 15.2 ps before (``model`` bench, model
       estimate). The regulator's term alone was 28.7, 33.1 and 24.5 ps.
     - The bias's noise on vref reaches vreg through the regulator's noise gain (329, 206 and 46 nV/√Hz
       at 100 kHz, 1 MHz and 10 MHz at tt, about 70% of it at 1 MHz from three bias devices), and the
       drawn ring moves 850 to 1030 MHz per volt of vreg against a control gain of about 400 MHz/V.
     - The regulator was quietened (see that section). The bench measures vreg's noise with .noise of
       the bias and regulator loaded by the drawn ring at the jitter case's band and lock voltage, and
       the ring's supply gain from two runs with vreg 25 mV either side of 1.35 V.
   * - The linear loop left out what the charge step does to the quantisation noise: through the
       sampled loop with the measured curve the term rose from 10.8 to 11.9 ps at tt, 6.7 to 8.8 ps at
       ss_hot and 14.8 to 16.0 ps at ff_cold with the first detector and pump.
     - The modulator moves the phase error through zero on most cycles, and a step there folds its
       noise into the band.
     - The quantisation term comes from 2^16 cycles of the bit-exact modulator through
       ``spur.simulate`` with the curve measured at the corner (the fractional-spur bench's measurement
       without mismatch), and the other sources add in power. A straight curve reproduces the linear
       term within 0.8%. With the detector and pump of this edition the sampled term is within 2.5% of
       the linear one.
   * - Bias noise on vref also moves the pump current, which is vref over a resistor.
     - It only scales the charge of each phase error.
     - Not counted.
   * - With the planted filter fault (16 degrees of margin) the model bench stopped at ss_hot and gave no
       phase margin, so the fault's row could not fail.
     - The sampled loop's own check, a straight charge curve against the linear loop within 3%, read
       8.69 against 8.96 ps. A loop that damped parts the two models by itself.
     - The check holds only for a case with at least 45 degrees of margin, and the bench says when it
       is not applied. The fault now reads 15.5 degrees at ss_hot.
   * - The model bench took 129 CPU-s at ff_cold (schematic), and its block measurements run again in
       the loop bench and in two faults at every corner.
     - The pump deck solved 137 operating points from zero, each through about 400 iterations of gmin
       stepping, and the ring kick run took 24 kicks. Every band point ran for 15 ns, and the ring
       decks' operating points first spent up to 100 iterations on plain Newton, which fails on them.
     - The pump is solved at codes 1 to 7 and at the ends of each higher bit's range and a few codes
       between them, 23 codes a direction, and every other code is the code below it plus that bit's
       share (no code moved by more than 1.1e-4 of its current at ff_cold and tt). Operating points go
       straight to gmin stepping in steps of 2 (280 iterations, every current the same to six digits).
       The ring takes 20 kicks, and the band table runs in one interactive ngspice with the ring enabled
       at the start, each band above the first for five periods of the band below (every frequency
       within 0.05%). Run back to back at ff_cold the bench took 103 against 129 CPU-s (pump 8 against
       26, ring noise 18 against 26 with 16 kicks, band table 23 against 29), and 186 against 252 CPU-s when the host
       was more loaded. At tt it took 192 against 237 CPU-s, not back to back. The charge curve's run,
       whose deck is the fractional-spur bench's, is now the largest part (27 to 32 CPU-s in the first
       pair). L(1 MHz) of the ring moved by 0.07 dB at ff_cold and 0.06 dB at tt, its jitter term by
       0.02 ps, the total jitter by under 0.01 ps and the phase margin by 0.01 degrees at most (model
       bench, extracted ring and pump, other blocks from their schematics). The kept bench takes 20
       kicks, the low end of the 20 to 50 that an impulse sensitivity fit usually takes.
   * - At ss_hot, which no development run of the model bench's cuts covered, the clean-clone CI runs
       of 41bb58a and 231d134 read a phase margin (model bench, extracted ring and pump) of 52.4 degrees against 52.1 and a total jitter of
       9.5 ps against 9.9 (quantisation 8.5 against 8.9 ps) in the CI of 7772130.
     - Not analysed. The cuts that reach this corner's figures are the pump currents built from each
       bit's share, the shorter band runs, the 20 ring kicks and the charge curve without its points
       at -20 and +20 ps.
     - None needed, since both rows hold with margin at every corner, but the move at ss_hot is larger
       than the development runs at tt and ff_cold showed.
   * - Cuts of the model bench that were tried and dropped.
     - A dc sweep of the pump code took twice as long, because ngspice in HSPICE compatibility solves
       every sweep point from zero. Steps of the code in a transient left the pump up to 6% off after 50
       ns. Starting the band runs from zero with uic moved frequencies by up to 0.34%, because the bank
       plates start from 0 V. One run a band with v(ctrl) stepped moved band 7 by up to 0.3%. Kicks 4.6
       periods apart moved L(1 MHz) by 0.18 dB. Leaving the points at 1 ns out of the measured charge
       curve moved its step from 12.58 to 13.41 ps (ff_cold), before any change their run would make.
     - Not used.

Controller
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Setup failed by about 1 ns at the slow corner into the modulator.
     - Rising-edge N and k registers fed the falling-edge adders in half a cycle.
     - Falling-edge copies of N and k. A write reaches the modulator one falling edge later.
   * - The lock detector's falling-edge sample ran through decode, subtraction and compare in 5 ns.
     - The half-cycle path of the sample.
     - The divider's edge step is registered straight after the Gray decode.
   * - The first controller had 1739 cells, over twice the plan's 800.
     - Snapshot counters, wide subtractors and plain multiplications by 509.
     - Narrow Gray counters whose steps are summed, and exact comparisons in the count domain
       (1469 cells, of which the modulator takes 272). Still almost twice the plan.
   * - A swallowed divider edge did not drop lock.
     - Sampled on the reference's falling edge, one lost divider edge moves the running difference by
       one for about seven cycles, while the detector pulls the cycle back, and the loss rule waited for
       a difference of two.
     - The difference is zeroed when lock is declared, and any change of it afterwards is a loss of
       lock. In lock the falling-edge sample sees exactly one divider edge a cycle, so this rule has no
       false alarm at fractional k (the logic bench holds lock for 10 000 cycles at every k it runs).
   * - Icarus reported a wide concatenation of output ports as unknown under ``$isunknown``.
     - A simulator fault.
     - The reset test checks each output on its own.
   * - Lock was declared on a loop that was off frequency. With the ring held 0.5% or 1.2% off after
       the filter's release, lock rose and fell again, and with the top band 0.7% short of 900 MHz
       it rose three times before cal_fail.
     - The search for lock accepted a running difference of one edge either way and needed four
       windows of 32 cycles, so a loop that slipped only every 128 cycles or more passed.
     - The difference must not change at all over eight windows of 32 cycles, and any change starts
       the windows again. A loop more than 1/256 off frequency moves its divider edge across the
       falling edge within them. The lock time counts only a lock that then holds for 2000 cycles.
       Logic bench cases ``k_pinned_short`` (no lock, cal_fail after three tries),
       ``l_off_frequency`` (no lock at +-0.5% and +-1.2%) and ``m_trim_failure`` (a count difference
       of zero or less and a code above 127 each fail the trim without a release; a code of 0 needs
       a difference that the sequencer refuses first).
   * - After a write of k = 0 following k = 254 the ratio kept running over 6 to 12, and over 7 to 13
       after a later write of N = 10, k = 0.
     - The modulator kept its errors and carries across a write.
     - Every accepted write clears the modulator's registers on the next falling edge, the edge that
       takes the new N and k. Logic bench case ``n_modulator_clear`` (a constant ratio after each
       write).
   * - The lock detector's samplers were timed with clock latency ignored, against 3.0 ns.
     - The samplers take the divider's Gray count on the reference's falling edge, so the path from
       the div_clk pin must end within 5 ns less the divider edge's 2.5 ns and the duty error's
       0.2 ns, and the clock trees on both sides count.
     - The SDC bounds div_clk to ref_clk by 2.3 ns with latency included, and the flow bench prints
       that path's slack (``flow.lock_sample_slack_ns``). Logic bench case ``o_sample_delay`` runs
       N = 8, k = 6 with div_clk 2.3 ns late for 15 000 cycles after lock: the divider edges span
       -2.39 to +2.45 ns about the reference's rising edge, so the latest reaches the samplers
       0.25 ns before the falling edge (logic bench, model).
   * - A write of N = 8 on a monitor window's last cycle, locked at N = 9, gave mon_fail for one cycle
       with the exact N = 9 count.
     - The count was judged a cycle after the window's end against N and k as they stood then.
     - The monitor sums the modulator's words 509 N + k over its window, divided by 8144 as it goes,
       and latches that expected count with the window's last word. The verdict follows two cycles
       after the window's end and only while lock holds, so a window that a write cut gets none.
       Logic bench case ``p_monitor_write`` (no mon_fail, mon_count within 6 of the old ratio's).
   * - Judging the count on the edge that took it missed setup by 1.6 ps at the slow corner
       (development run of the flow).
     - The path ran from the word register through the remainder's adder and compare, the expected
       count's increment, the subtraction and both bounds, about 9.6 ns.
     - Each carry reaches the expected count a cycle late, the sum of words closes one cycle after
       the count, and the verdict comes a cycle after that from registers.
   * - The logic bench took 859.5 CPU-s on the development host (11.2 CPU-min in the last CI), far
       over its share of the sign-off budget.
     - In Icarus the controller took about 45 us of each reference cycle and the prescaler's edges
       about 100 us more, and every cocotb Timer and value object about 30 us a wake-up, on top of the
       analog model's own Python (about 60 us a cycle).
     - Every case but ``a_reset`` runs in one verilated testbench, and ``a_reset`` stays in Icarus,
       which keeps unknown bits. A run of cycles registers its timer callbacks with the simulator and
       wakes the case only at its end, and the bench reads and writes signals through the simulator's
       handles. The runtime library is compiled as one file (33 to 35 CPU-s for the build against 46).
       The bench took 324.3 CPU-s (logic bench at tt, development run, RTL and model): 254 for the
       cases, 31 for the modulator checks and the rest for the two builds and start-up. Every printed
       figure, lock time and case length in cycles is the one Icarus gave, and three lock-time traces
       matched cycle by cycle in both simulators.
   * - In Verilator the write of N = 8 in ``p_monitor_write`` missed the window's last edge.
     - The bench's last wake-up in a cycle fell on the next reference edge to the femtosecond, and
       Verilator applies a deposit after it has evaluated that time step, where Icarus takes it first.
     - The bench writes with immediate effect in Verilator, which keeps Icarus's order.
   * - The bench still takes over 5 CPU-min.
     - The analog model's Python takes about half of the case time, the modulator's sequence-length
       run 24 CPU-s and the Verilator build about 33. A Python garbage-collection threshold of 100 000
       and a public set limited to the bench's signals showed no clear change in the host's load noise.
     - Not fixed here. A faster model step would cut the most.

Controller layout
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Setup missed by 3.4 ns at the slow corner, in the trim's quotient and about 80 other endpoints
       in the sequencer's counters and the monitor.
     - The flow's adder mapping builds ripple chains of the kit's full-adder cells, about 0.75 ns a bit
       at the slow corner.
     - The adder map is off and ABC gets a 3 ns delay target (+0.13 ns after the clock tree, with no
       change to the RTL).
   * - The ratio path took 2.80 ns against its 1.95 ns at the slow corner.
     - The balanced clock tree takes about 1.2 ns at the slow corner, on top of the input wire, the
       flip-flops' clock-to-output time and the port buffer.
     - After the tree is built, ``flow/ratio_clock.tcl`` connects the four ratio flip-flops to the root
       of ref_clk and repairs timing again (1.72 ns). The modulator's other flip-flops still launch
       through the tree, and their paths into the ratio flip-flops keep positive slack.
   * - A buffer placed before clock-tree synthesis to give the ratio flip-flops their own branch made
       the tree builder skip ref_clk, leaving 255 sinks on one buffer.
     - The tool took the inserted buffer for an existing tree (CTS-0105).
     - The move is made after the tree is built, as above.
   * - With the spread-spectrum profile in, setup missed by 1.38 ns at the slow corner into 75
       endpoints, most of them the sequencer's count, and the flow ran out of time in repair.
     - The profile's activity flag, formed from its falling-edge registers, reached the sequencer's
       next-state logic in half a cycle.
     - The controller takes the flag on the rising edge before the sequencer uses it.
   * - The monitor's word register missed setup by 0.36 ns at the slow corner (development run).
     - It formed 509 N + k from the modulator's falling-edge N and k in half a cycle.
     - The monitor samples N and k on the rising edge first and forms the word a cycle later.
   * - The flow took 784 CPU-s, over its 600.
     - At 35% utilisation and a placement density of 0.60 the detailed router's first pass left 1124 to
       1269 violations, mostly metal 1 shorts.
     - 30% utilisation, density 0.50 and a metal 1 capacity reduction of 80% in global routing (510 to
       565 CPU-s). Density 0.45, one thread and keeping rare complex cells out of synthesis gave nothing
       more.
   * - With the larger controller the flow script of 4766ce8 took 1194 CPU-s on a lightly loaded host,
       2142 in the flow bench on a busy one and 1417 to 1805 in CI, over the 25 CPU-minutes a bench run
       may take on a host 1.73 times slower.
     - Pin access ran twice, in global routing and again in detailed routing (229 and 236 CPU-s on two
       threads in the light run), and the detailed router needed seven passes (878, 269, 158, 17, 1, 1
       and 0 violations, mostly met1), the last of them a stubborn-tile pass for one short.
     - The detailed router takes the access points that global routing stored (``-no_pin_access``,
       which gave the same 878 violations after the first pass), the flow runs on one thread, every
       cell keeps a free site on each side in placement and legalisation, signals are routed on met1
       to met4, and the flow stops at its final report without the GDS. Pin access then takes 122
       CPU-s and the router four passes (746, 90, 64 and 0 violations), and the bench took 551 and 514
       CPU-s in two light runs of a387872. Setup and ratio slack moved from 0.110 to 0.116 ns, hold from 0.157
       to 0.140 ns and the lock sample slack from 1.920 to 1.889 ns, with 3664 cells against 3632.
   * - Routing without met5 and a second thread gave little.
     - The router's first pass took 145 against 149 CPU-s without met5, within the spread of the
       host's load, and 158 on two threads against 150 on one from the same global route.
     - Routing on met1 to met4 stays, because met5 carried no signal wire, and so does one thread,
       because every thread's CPU time counts.


Logic bench
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Pre_clk stopped after 112 edges, and the band search drifted to band 6.
     - The pre_clk process read its end phase from a variable that the model rewrote while edges were
       still being placed, which gave a negative delay.
     - The process copies the value when it starts.
   * - The monitor read 32 counts low at N = 8, k = 254.
     - Pre_clk came from a half period set once a cycle, which biases the count when the ring's
       frequency moves from cycle to cycle.
     - The model writes the prescaler's phase each cycle and the edges are placed by interpolation
       (0.05 to 0.95 counts now).
   * - The band-search check found 0.89% of spare reach, not 2%.
     - The nearer-band choice uses 64-cycle counts, which resolve one count (1.25 to 1.6%).
     - The check asks for 2% less one count. A table whose bands reach exactly half the step plus 2%
       overlaps by about 4%, so the reach rule and a 3% overlap cannot both sit at their limits.
   * - The first synthetic table with a 13% step could not be trimmed.
     - Its gain was 140 to 190 MHz/V, under the 250 MHz/V the trim's code range allows.
     - The table has 300 MHz/V about 0.80 V.

Block benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Band 0 at 0.40 V gave four edges at ss_hot.
     - 16 ns runs were too short for 456 MHz after the settling time.
     - 20 ns runs.
   * - The held-node .noise deck found the ring disabled.
     - The ring's enable ramps from 0 V, which is what the operating point sees.
     - That deck holds the enable high as a DC level.
   * - Kicks at a plain 1/30 step of the period aliased onto three phases.
     - The period guess was off by a few percent.
     - Kicks 5.618 periods apart.
   * - The ring's noise groups could not be read from the extracted ring, and the keepers of the bank
       counted as bias chain on the schematic.
     - Devices were grouped by their schematic names, which extraction renumbers, and the NMOS keepers
       were added after the name patterns were written.
     - Devices are grouped by the nets they touch (stage nodes, bank plates, restorer, logic outputs
       and bias lines), the same way for the schematic and the extracted netlist.
   * - The supply bench's ring ran 2.6% above lock at ss_hot at the band table's lock voltage, and a
       second ripple run took it to 516 CPU-s.
     - The band table is measured on an ideal 1.35 V vreg, and the regulator gives 1.355 to 1.363 V.
     - A 0.12 us run without ripple measures the ring on its own regulator and moves v(ctrl) by the
       frequency error over the ring's gain, so the ripple run lands within 0.4% of lock.
   * - The first supply deck took about 600 CPU-s for each microsecond.
     - Kit buffers on every static logic input, and the divider, dominated the time.
     - Static inputs are tied through 1 kOhm, only the ring's enable keeps a kit buffer, and the
       window is 0.15 us of settling and four ripple cycles.
   * - With the extracted ring the duty bench's 1.00 GHz point landed 1.4 to 2.2% high at ss_hot.
     - The scan interpolated v(ctrl) between 1.0 and 1.26 V, where the top band bends.
     - The scan also takes 1.2 V. A sample whose top band falls up to 5% short of 1.00 GHz is measured
       1% under its top and says so, because that shortfall belongs to the ring's range.
   * - The duty bench spent 60 to 70% of its CPU on a 48-run band scan for each sample.
     - Every band was run at every control point, though the choice reads only each band's 0.80 V
       frequency and the two points around the target.
     - A staged scan: every band at 0.80 V, then the bands nearest each target walked one control point
       at a time until two points bracket it. It picks the same band and v(ctrl) as the full scan in
       10 to 12 runs (0.31 to 0.39 CPU-min a sample against 0.70 to 0.95), with the same figures.
   * - The supply bench's ripple run took two thirds of its CPU.
     - It used 100 steps a ring cycle, twice what a frequency measurement needs.
     - 50 steps a cycle. The jitter figure moved by less than 0.3% and the ring frequency by 0.09%.
   * - The divider bench took 7.4 to 7.6 CPU-min a corner, which a host 1.73 times slower cannot fit.
     - A 25 ps step cap on every point, and every device evaluated at every iteration.
     - A 100 ps cap with trtol = 2 (edges within 2 to 3 ps of a 10 ps reference), abstol 10 nA, vntol
       1 mV, and device bypass switched on after the first 20 steps. 3.4 to 3.7 CPU-min a corner with 0
       wrong periods, and ``make divider-stream`` at tt took 20.7 CPU-min for 2000 cycles, 0 wrong. The
       1 GHz supply-current run leaves the default set, because no row reads it, and stays in the
       crossings run.
   * - Bypass on from the start gave a false operating point in the divider decks (a clock inverter's
       output at 0.997 V with its input at 1.8 V).
     - Bypassed devices keep their last linearisation through the operating-point iterations.
     - The deck runs 20 steps, sets ``option bypass=1`` and resumes.
   * - The duty scan read the top of band 7 at ss_hot 1.1 to 1.5% slow, so the 1.00 GHz point landed up
       to 1.8% high, and with a 13 ns scan one sample landed 2.03% high and failed.
     - The mean frequency from 4 ns took in the ring's first cycles after enable, which are slow.
     - The frequency is taken from 6.5 ns. The point now lands at 1004.8 to 1005.9 MHz at ss_hot in ten
       samples (extracted ring). With the corrector started near its working point the run is 50 ns,
       and a sample takes 0.15 to 0.3 CPU-min, every duty within 0.03 points of the longer runs.
   * - The supply bench spent two thirds of its ripple run in the switching divider and prescaler on
       the ring's output.
     - Both toggle at the ring's rate on every step.
     - The ring drives the input devices of the divider, prescaler and buffer (a kit inverter with 5 fF
       each, as in the ring and duty benches) in place of the whole cells, which do not draw from vreg.
       The ring's frequency moves 0.001%, and the jitter figure 4% lower at tt (6.71 against 7.12 ps),
       0.4% at ss_hot and 2.8% at ff_cold. With three ripple cycles at 40 steps a cycle and a short band
       table the bench takes about 1.5 CPU-min a corner.
   * - The ring bench's sweep took about 1.7 CPU-min a corner, and its control-input ramp fed no row.
     - 20 ns points at fine steps, and a ramp run for a figure that the model bench measures itself.
     - 20 ns at 20 ps with three cycles, frequencies within 0.3% (f_max at ff_cold 1732 against
       1737 MHz), and no ramp. About 0.7 CPU-min a corner.
   * - The model bench took 3.4 to 3.5 CPU-min a corner, and more once the regulator's noise, the
       ring's supply gain and the charge curve were added.
     - Fine steps in the band table and detector runs, 30 ring kicks at 150 steps a cycle, and seven
       lock-time runs that each built the controller again.
     - Band runs of 15 ns at 20 ps (frequencies within 0.15%), the detector at 20 ps steps, 24 kicks at
       100 steps a cycle (L(1 MHz) within 0.13 dB), the seven lock-time cases in one controller run, and
       the open loop built once for the phase margin. 1.6 to 2.3 CPU-min a corner with the new terms.

Repeatability
-------------

The supply bench's peak-to-peak jitter at ff_cold read 6.83 ps in the clean-clone CI run of bad1741
and 7.98 ps in that of 7772130, with no change to the bench, the circuits or their netlists between
the two (the ring's supply gain at 10 MHz read 16.0 and 18.7 MHz/V). Every other figure of the two
runs agrees to the printed digits. The cause was not analysed. The figure takes the peak-to-peak of
the ring's edge-by-edge frequency over three ripple cycles, so it is sensitive to a few edges, and the
row's limit of 50 ps leaves room. It read 7.54 and 6.87 ps in the CI runs of 41bb58a and 231d134,
with two ripple cycles in place of three, and the datasheet gives the run of 231d134.

CPU time moves more than the host factor shows. The CI runs of 41bb58a and 231d134 ran alone on the
same 8-core host, and their reference runs read 19.0 and 18.9 CPU-s, yet the unchanged model bench
took 89.7 to 96.2 CPU-s in the first and 94.9 to 106.1 in the second, and the loop at ss_hot 683 and
765 CPU-s although the second skipped most of the settling run's operating point (52 CPU-s at
ff_cold in a development run). The whole sign-off read 112.2 and 118.3
CPU-minutes. A budget check within 5% of its limit can therefore pass or fail on the same code.
