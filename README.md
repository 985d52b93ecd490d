# trueprime-txpll

trueprime-txpll is a fractional-N transmit clock for a 1.6 to 2.0 Gb/s serial link on SKY130. It multiplies the link's 100 MHz reference by N + k/509 (N = 8 to 10, k = 0 to 508, ratio 8 to 10) and gives a 0.80 to 1.00 GHz half-rate clock to the serializer. The fraction drives a third-order MASH of error-feedback stages whose modulus is the prime 509, so every fraction is exact and every constant input gives the full sequence length of 509³. The oscillator is a three-stage current-starved ring on its own regulator, with a 3-bit band bank. A controller picks the band and trims the pump current from the ring's measured gain before it closes the loop, detects lock, and checks the output rate with a frequency monitor. It runs from 1.8 V ± 5% over -40 to 125 °C.

```
ref ─► PFD ─► pump (unity-gain buffer, 7-bit current DAC) ─► 3rd-order filter ─► vctrl
                ▲                     ▲ icp, cal                                    │
                │                     │        bias ─► regulator ─► vreg            ▼
                │                     │                       ring + band bank + restorer ─► buffer ─► clk_out (50 fF)
                │                     │                                    ▲ band   │
                └──────── div_clk ◄── TSPC 2/3 chain, 4..15, ratio register ◄───────┤
                                      │        ▲ ratio                              └─► ÷16 prescaler ─► pre_clk
                          txpll_ctrl: registers, HK-MASH (ref falling edge), sequencer,
                          band search, trim, lock detect, frequency monitor ◄── pre_clk, div_clk
```

## Blocks

| Block | Cell | Source in every bench |
|---|---|---|
| Bias | `txpll_bias` | schematic with estimated wire loads |
| Regulator | `txpll_reg` | schematic with estimated wire loads |
| Phase detector | `txpll_pfd` | schematic with estimated wire loads |
| Charge pump, 7-bit DAC and buffer | `txpll_cp` | extracted layout (`layout/txpll_cp.tcl`, capacitance only) |
| Loop filter | `txpll_lf` | schematic with estimated wire loads |
| Ring, band bank and restorer | `txpll_vco` | extracted layout (`layout/txpll_vco.tcl`, capacitance only) |
| Divider, ratio register and prescaler | `txpll_div23`, `txpll_div_last`, `txpll_div_reg`, `txpll_div16` | schematics with estimated wire loads |
| Output buffer | `txpll_buf` | schematic with estimated wire loads |
| Controller with the modulator and the spread-spectrum profile | `txpll_ctrl` | SystemVerilog, placed and routed by the stock OpenROAD flow |

## Results

Every figure names the run that made it and whether it comes from the model, the RTL, a schematic or an extracted layout. The ring oscillator (`txpll_vco`) and the charge pump (`txpll_cp`) are drawn in Magic, and every bench simulates their extracted netlists. The other analog blocks are schematics with estimated wire loads (see the table of blocks below). The figures marked CI come from `make test` on a clean clone of commit 231d134, which runs the three sign-off configurations whole (`signoff/txpll_vco.toml` for the drawn ring, `signoff/txpll_cp.toml` for the drawn pump, `signoff/txpll.toml` for the whole clock); its output is kept in `runs/signoff.txt`. Model figures are the loop model fitted at each corner to block benches run on the same netlists. What is still open stands in `signoff/pending`, which CI prints after the sign-off.

| Figure | Worst value (corner) | Limit | Run | Source |
|---|---|---|---|---|
| Lowest frequency of the lowest band | 718.3 MHz (ff_cold) | at most 800 MHz | ring bench, CI | extracted ring |
| Highest frequency of the highest band | 1015 MHz (ss_hot) | at least 1000 MHz | ring bench, both configurations, CI | extracted ring |
| Smallest overlap of adjacent bands | 16.6% (ss_hot) | at least 3% | ring bench, CI | extracted ring |
| Largest forward bias of a band-bank junction | 128 mV (ss_hot) | at most 300 mV (project row) | ring bench, CI | extracted ring |
| Ring DRC and LVS | no violation, 72 devices match | clean | `signoff/txpll_vco.toml`, CI | layout |
| Ring area | 13 790 um² | | `signoff/txpll_vco.toml`, CI | layout |
| Pump DRC and LVS | no violation | clean | `signoff/txpll_cp.toml`, CI | layout |
| Pump area | 80 127 um² | | `signoff/txpll_cp.toml`, CI | layout |
| Drawn pump's up/down mismatch at codes 8, 32 and 63, five mismatch samples at each corner | 0.84% (ff_cold) | at most 1% (tt, and a project row at every corner) | cp bench, CI | extracted pump |
| Phase margin after trim, worst over N = 8 to 10 | 52.4° (ss_hot) | at least 45° | model bench, CI | model |
| Lock time from enable, band search and trim included, lock then held for 2000 cycles | 14.17 us (ff_cold) | at most 20 us | model bench (RTL sequencer around the fitted model), CI | model and RTL |
| Integrated jitter, 10 kHz to 50 MHz, k = 254, spread off, every source (estimate) | 16.1 ps (ff_cold, N = 8) | at most 20 ps, 17 ps (project row) | model bench, CI | model |
| of which the bias and regulator noise on vreg (estimate) | 2.8 ps (ss_hot) | at most 5 ps (project row) | model bench, CI | model from .noise and the extracted ring's supply gain |
| Charge step of the detector and pump at zero phase error | 16.5 ps (ss_hot) | at most 20 ps (project row) | model bench, CI | extracted pump |
| Phase error about its mean, last 100 reference cycles | 1.83 ns (tt) | at most 4 ns | loop bench, N = 8, k = 254, CI | transistors, extracted ring |
| Change of mean v(ctrl) between the last two 0.5 us windows | 0.23 mV (tt) | at most 5 mV | loop bench, CI | transistors, extracted ring |
| Time from settling to the end of the run | 1.05 us (ss_hot) | at least 1 us (project row) | loop bench, CI | transistors, extracted ring |
| Model against transistors on a 1 ns phase step, largest of settling, peak and phase-trajectory errors | 14.5% (ff_cold) | at most 20% | loop bench, CI | model and transistors |
| Supply power of the analog core in lock, tt | 6.52 mW | at most 40 mW | loop bench, CI | transistors, extracted ring |
| Peak-to-peak jitter for 20 mV pp of 10 MHz on vdd | 10.5 ps (ss_hot) | at most 50 ps | supply bench, CI | transistors and model |
| Duty cycle at the serializer's 50 fF, ten mismatch samples | 49.15 to 50.52% (ff_cold, ss_hot) | 47 to 53% (stretch) | duty bench, CI | transistors, extracted ring |
| Divider periods that differ from the ratio taken | 0 | 0 (project row) | divider bench, every ordered pair of 5 to 14 and 100 modulator cycles at k = 1 and 254, CI | schematic |
| The same over 1000 modulator cycles at k = 1 and 254 | 0 of 2000 at each corner | 0 | `make divider-stream`, `runs/divider_stream.txt` | schematic |
| Failed checks of the logic bench | 0 | 0 | logic bench, CI | RTL and model |
| Output bits unknown after reset in Icarus | 0 | 0 | logic bench, CI | RTL |
| Monitor reading against 8192 (N + k/509) in lock | 0.95 counts | at most 2 counts | logic bench, CI | RTL and model |
| Losses of lock with the spread-spectrum mode on and turned on and off, N = 8, 9, 10 | 0 | 0 | logic bench, CI | RTL and model |
| Monitor reading against the sum of the modulated words, spread on | 0.21 counts | at most 2 counts | logic bench, CI | RTL and model |
| Spread-spectrum depth, overshoot, rate and peak reduction, N = 8, k = 254 | 4795 to 4824 ppm, 1.7 ppm, 31.506 kHz, 13.75 dB | 4000 to 5000 ppm, at most 100 ppm, 30 to 33 kHz, at least 10 dB | model bench, CI | model driven by the RTL's words |
| 200 ppm offsets that the monitor missed, N = 8, 9, 10 | 0 | 0 | logic bench, CI | RTL and model |
| Modulator samples that differ from the Python model | 0 of 5 × 10⁶ | 0 | logic bench, verilated RTL, CI | RTL |
| Modulator sequence length at k = 256 | 131 872 229 | 509³ | logic bench, verilated RTL, CI | RTL |
| Reference spur after trim with the modulator idle (static phase offset), five mismatch samples at each corner | -87.0 dBc (ff_cold) | at most -35 dBc | pump bench, CI | transistors, extracted ring and pump |
| Pump up/down mismatch over the window, five mismatch samples at each corner | 0.52% (ss_hot) | at most 1% (project row) | pump bench, CI | extracted pump |
| Largest fractional spur, k = 1 to 20, 254, 489 to 508, ten mismatch samples at tt | -39.7 dBc (sample 9), missed | at most -50 dBc (stretch) | fractional-spur bench, CI | model fitted to each sample's measured detector and pump charge |
| Controller routing violations after the stock OpenROAD flow | 0 | 0 | flow bench, CI | layout |
| Controller setup and hold slack, slow and fast corners, 5% derate | 0.116 ns setup (slow), 0.140 ns hold (fast) | at least 0 | flow bench, CI | layout |
| Slack of the ratio path against 1.95 ns at the slow corner | 0.116 ns | at least 0 (project row) | flow bench, CI | layout |
| Slack of div_clk's Gray count into the lock detector's samplers against 2.3 ns, latency included | 1.889 ns (slow) | at least 0 (project row) | flow bench, CI | layout |
| Controller area | 97 278 um² core, 3664 cells | | flow bench, CI | layout |

Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The jitter counts the ring (impulse sensitivity from 20 charge kicks in one transient and .noise at twelve points of its cycle), the bias and regulator noise on vreg (.noise with the drawn ring as load) times the ring's supply gain measured on its extracted netlist, the pump (.noise), R1, R3, and the modulator's bit-exact sequence through the sampled loop with the detector and pump's charge curve measured at the corner. The model bench prints each term and the total through a linear loop beside the row's figure:

| Term, k = 254, worst N (estimate) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Modulator quantisation, sampled loop with the charge curve | 11.7 ps | 8.5 ps | 15.6 ps |
| Ring | 2.5 ps | 2.9 ps | 2.9 ps |
| Bias and regulator on vreg | 2.3 ps | 2.8 ps | 1.8 ps |
| Pump | 1.2 ps | 1.0 ps | 1.4 ps |
| R1, R3 | 0.8, 1.2 ps | 0.7, 1.1 ps | 0.9, 1.4 ps |
| Total, and through a linear loop | 12.4, 12.2 ps | 9.5, 9.4 ps | 16.1, 15.3 ps |
| Worst N | 8 | 8 | 8 |

## Use

Two commands set up a fresh machine and run the design. The first runs the main job, the closed transistor loop at the typical corner with N = 8 and k = 254, after the block benches and the model fit at that corner. It prints its lock figures and draws the lock transient in `doc/plots/lock_tt.png`:

```
make lock
```

The second builds everything from source, runs the tests and the three sign-off configurations whole, each on four cores, and prints the CPU time of every bench run, a host factor from a fixed reference run and the pending list. In the clean-clone CI run of commit 231d134 on 8 cores, with nothing else on the machine, the whole sign-off took 118.3 CPU-minutes with its faults and the longest run 15.5 (the loop at ff_cold), at a host factor of 1.05. That is 194.7 and 25.5 on a two-core CI machine 1.73 times slower, over the 180 and 25 it allows (`cpu_margin` in `signoff/pending`). The run before it, of 41bb58a, read 184.4 and 23.8:

```
make test
```

Both make a Python environment in `build/venv` from `requirements.txt` and install the project's package `txpll` into it, and draw and extract the ring with Magic (`make layout`). The design needs ngspice, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), and the project's sign-off command `signoff`. The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

The release bars were checked once with `signoff run signoff/txpll_vco.toml --release` and `signoff run signoff/txpll.toml --release` on the clean clone of commit b2f5e44, before the regulator, detector, pump and benches of this edition. Both ended `SIGNOFF PASS` (`runs/release.txt`). They were not run again on this edition. The project's own items in `signoff/pending` stay open all the same.

Longer runs are make targets that record their output, failures too, under `runs/`:

| Target | What it runs | Record |
|---|---|---|
| `make divider-stream` | the divider on 1000 modulator cycles at k = 1 and 254, at every corner | `runs/divider_stream.txt` |
| `make crossings` | the ring, divider, block, supply and duty benches (ten mismatch samples) at the crossings of the specification's ranges | `runs/crossings.txt` |
| `make ctrl` | Verilator lint and Yosys synthesis of the controller | printed |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, as the `flow` bench runs it | `build/flow` |
| `make layout` | the layouts of the ring and the pump (`build/layout/txpll_vco.gds`, `build/layout/txpll_cp.gds`) and their extracted netlists | built files |
| `make plots` | the plots in `doc/plots`, the drawn ring's and pump's among them | `doc/plots` |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics |
| `layout/` | Magic scripts that draw the ring and the pump and extract them |
| `flow/` | The controller's OpenROAD flow settings, constraints and hooks |
| `spice/` | Hand-written SPICE levels above the leaves (divider, analog core) |
| `rtl/` | SystemVerilog: the controller `txpll_ctrl`, its parts and the HK-MASH modulator |
| `txpll/` | Python package: ngspice runs, measurements, the modulator co-simulation, the block benches, the loop model and its fit, the logic bench |
| `benches/` | Sign-off bench scripts, and plain ngspice development benches in `benches/dev/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, Icarus benches of the controller in `tests/ctrl/`, the logic bench's wrapper in `tests/logic/`, case files in `tests/cases/` and planted faults in `tests/faults/` |
| `scripts/` | Plot generators, the controller's synthesis script and its flow script |
| `runs/` | Records of the long runs |
| `doc/` | Datasheet, design review, design notes and plots |
