# invar-spur

invar-spur is a 3 GHz fractional-N clock generator for a BiCMOS system on chip in IHP SG13G2, delivered with the low-noise regulator that feeds its oscillator. A 125 MHz reference sets the output between 2.925 and 3.075 GHz through a 16-to-31 CML divider driven by a third-order MASH modulator. The loop is a type-II charge-pump PLL whose CML detector drives a differential pump with its currents steered to the supply rail when off, so the pump's currents never stop and switch fast. In this fractional-N loop two more things are needed, and the IP has both. The detector resets only after its later output and the pump's steering have settled, and each side of the pump has its own tail gate. On the drawn pump, whose tails run apart on short tracks and whose bases take the detector's edges through 75 fF, the charge gain within 50 ps of the lock point is within 0.5 % of its slope a nanosecond out at every corner (pump_curve bench on the extracted layout, CI 396c4cb); the schematic that the IP's benches simulate bends 0.6 to 1.1 % the other way (hand runs of the same decks). A quarter-scale replica of each steering pair returns half of each pulse's current into each line, so the lines' common-mode charge does not follow the error. The lock time is not met: the slowest channel takes 10.30 us at tt and 10.97 us at ss_hot against 10 us (model, schematic), and with the drawn pump's charge curve 2 of 210 runs at tt never hold 1 ppm (model, hand run). The fractional spur is still open, because its bench runs outside CI. Both stand in signoff/pending.

```
 refclk ──> refrx ──> pfd ──up/dn──> cpump ──> lpf ──ctrl_p/n──> vco ──> outbuf ──> out_p/n (100 ohm)
   │                   ^                                          ^ │
   │                   └──── div ──── mmd <───────────────────────┼─┘
   │                           │       ^ p[3:0]                   │ band[1:0]
   │                       cml2cmos    │                          │
   │                           v       │                          │
   └──────────────────> logic: mash111 (modulator)
 vdda 1.8 V ──> bandgap ──> bias, ldo ──vreg 1.4 V──> vco
```

## Results

Figures are from the schematic unless a row names the drawn pump. They come from the clean-clone `.ci/run` of 396c4cb on 2026-12-23 (CI 396c4cb below), on 8 cores with an empty HOME, unless a row names another run. `signoff run signoff/invar_spur.toml` ended SIGNOFF OPEN: every row held at every corner but lock_time, frac_spur and model_agreement, which stand in signoff/pending. `signoff run signoff/cpump.toml` ended SIGNOFF PASS. Each row names its run; rows that are not met or not built stand in signoff/pending. The commits after 396c4cb change only comments and documents, and a second clean-clone `.ci/run`, of f68684b, gave every figure of the table alike in 52 minutes 43 seconds.

| Row | Limit | Figure | Worst corner | Bench and run | Status |
|---|---|---|---|---|---|
| range_low | at most 2925 MHz | 2892 MHz | ff_cold | vco, oscillator on the real bandgap and ldo with its divider and buffer loads: tt 2766, ss_hot 2647, ff_cold 2892 MHz; CI 396c4cb | met, 33 MHz to spare |
| range_high | at least 3075 MHz | 3127 MHz | ss_hot | vco: tt 3275, ss_hot 3127, ff_cold 3420 MHz; CI 396c4cb | met, 52 MHz to spare |
| band_overlap | at least 25 % | 44.1 % | ss_hot | vco: tt 48.86, ss_hot 44.1, ff_cold 53.26 %; CI 396c4cb | met |
| ref_spur | at most -40 dBc | -64.91 dBc | ff_cold | pump, in lock with the common mode settled: tt -69.42, ss_hot -70.65, ff_cold -64.91 dBc; CI 396c4cb | met, 24.9 dB to spare |
| ref_spur_mismatch | at most -40 dBc | -66.93 dBc | tt, sample 7 of 8 | pump: samples -66.93 to -73.72 dBc; CI 396c4cb | met |
| ref_spur_stretch | at most -45 dBc | -64.91 dBc | ff_cold | pump; CI 396c4cb | met (stretch) |
| supply_rejection | at least 30 dB | 30.22 dB | ss_hot | ldo, oscillator as load: tt 34.25, ss_hot 30.22, ff_cold 37.12 dB; CI 396c4cb | met, 0.22 dB to spare |
| output_swing | at least 400 mV | 490.6 mV | ss_hot | outbuf: tt 737.5, ss_hot 490.6, ff_cold 872.4 mV; CI 396c4cb | met |
| logic_bench | 0 failures | 0 of 401 checks | no corner | logic, cocotb around the model, with the end bands' cases; CI 396c4cb | met |
| lock_typical | at most 50 ps | 17.009 ps | tt | loop: magnitude of the model's mean error less the settling run's over the last 64 cycles, ten transistor cycles checked (0 count and 0 sign errors, 11 cycles sign-checked); CI 396c4cb | met, 33.0 ps to spare |
| lock_corners | at most 50 ps | 17.009, 11.443 and 19.613 ps | ff_cold (30.4 ps to spare) | loop: 0 count and 0 sign errors at every corner, 11 cycles sign-checked at each; CI 396c4cb | met |
| model_agreement | at most 20 % | 10.1, 9.7 and 0.9 %, not printed | | loop: the model settles +17.0, -11.4 and -19.6 ps from the settling run with lags of -2, -2 and 0 cycles, against 3 ps and zero lag; CI 396c4cb | open |
| bandwidth_min | at least 1.5 MHz | 1.5231 MHz | tt | model, worst of the held current, the charge curve's gain averaged over each outcome's run and the gain at the curve's zero on 3000 MHz with dither_en low: tt 1.5231, ss_hot 1.5694, ff_cold 1.5761 MHz, each from the averaged gain; CI 396c4cb | met, 0.023 MHz to spare |
| bandwidth_max | at most 2.5 MHz | 1.9156 MHz | ff_cold | model, the same three readings: tt 1.9014, ss_hot 1.9090, ff_cold 1.9156 MHz; CI 396c4cb | met, 0.58 MHz to spare |
| phase_margin | at least 60 degrees | 64.543 degrees | ss_hot | model, the same three readings: tt 65.913, ss_hot 64.543, ff_cold 66.664 degrees; CI 396c4cb | met, 4.5 degrees to spare |
| lock_time | at most 10 us | 10.968 us | ss_hot | model with the pump's measured charge curve, the lines' common-mode state and each band's common-mode gain, the logic's search, 210 runs a corner: tt 10.304 us (2998.810 MHz), ss_hot 10.968 us (2975.000 MHz, band 2), ff_cold 9.856 us; 3, 11 and 0 runs past 10 us, none undecided; CI 396c4cb. With the drawn pump's charge curve in place of the schematic's (tt, hand run of benches/lock_time.py on the model bench's tt parameters of the circuit before the 75 fF shift capacitors) 2 of 210 runs never hold 1 ppm (3001.190 MHz at 1.26 ppm rms) and 3000.244 MHz takes 14.832 us | not met (failing, and failing with the drawn pump) |
| jitter | at most 1.5 ps | 0.9507 ps | tt | model bench with the noise estimate from simulated sensitivities and device noise; CI 396c4cb | met (estimate), 0.55 ps to spare |
| frac_spur | at most -40 dBc | -22.48 dBc | tt | spurs, sampled model over the 64 channels, on the pump before its common-mode return; signoff sim of benches/spurs.toml at tt, outside CI; the model bench's largest tone on the present blocks is -50.94 dBc at ss_hot, -51.56 at tt and -56.05 at ff_cold (no mismatch sample, CI 396c4cb) | not met (open) |
| power | at most 90 mW | 64.19 mW | tt | power, whole transistor IP in lock for 48 ns plus the routed logic from OpenSTA; CI 396c4cb | met, 25.8 mW to spare |
| flow_violations | 0 | 0 | one run | flow, stock OpenROAD flow; CI 396c4cb | met |
| slack_slow | at least 0 ns | +0.1269 ns (hold) | slow library | flow; CI 396c4cb | met |
| slack_fast | at least 0 ns | +0.0526 ns (hold) | fast library | flow; CI 396c4cb | met |
| pump_curve_bend (cpump.toml) | -0.5 to +0.5 % | +0.473 % | tt | pump_curve on the extracted pump: charge gain within 50 ps of the curve's zero against its chord from -1 to +1 ns of lag, tt +0.473, ss_hot +0.187, ff_cold +0.099 %; `signoff run signoff/cpump.toml` in CI 396c4cb; +13.2 % at tt on the drawing before (signoff sim) | met, 0.027 % to spare |
| pump_spur (cpump.toml) | at most -40 dBc | -69.20 dBc | ff_cold | pump_alone on the extracted pump: tt -72.63, ss_hot -75.90, ff_cold -69.20 dBc; `signoff run signoff/cpump.toml` in CI 396c4cb, SIGNOFF PASS, zero DRC errors, LVS match (76 devices) | met |

The faults, all caught in CI 396c4cb: the logic fault (the long count compared with 128 Nint instead of 128 N) by the logic bench (78 failures), the first circuit fault (the output buffer's tail degeneration drawn 6 um wide instead of 60 um; 183.6 to 207.6 mV of swing) by output_swing, the second (R1 drawn at its half-circuit value; 0.8573 to 0.9688 MHz of least bandwidth) by bandwidth_min, and the layout fault (a missing Via2 on a tail drain) by LVS in signoff/cpump.toml. The drawn pump is 173.3 by 229.1 um (39703 um2), with 2159 fF of wiring in its extraction.

The power by block at tt (power bench, CI 396c4cb): oscillator core and followers 12.20 mW, divider 7.23, output buffer into 100 ohm 23.74, detector 6.29, receiver 1.17, pump 2.30, bandgap, bias and regulator 1.96, filter 0.03, cml2cmos 0.23, logic 9.05. The jitter estimate is 0.9507 ps at tt from simulated sensitivities and device noise (CI 396c4cb); its split by source in doc/noise.rst comes from an earlier run of the noise estimate, 0.919 ps in all, with the modulator's quantization 0.860 ps of it. The oscillator's free-running L(1 MHz) is -116.92 dBc/Hz (CI 396c4cb).

## Running

On a fresh machine with the kit under `$PDK_ROOT` and the tools named below:

| Command | What it does |
|---|---|
| `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make loop` | the main job: the closed loop at tt, printing its figures and writing doc/plots/lock.png |
| `PATH=$PWD/build/venv/bin:$PATH make test` | the tests that CI runs |
| `make divider` | the divider bench at the three corners (no row uses it, so `signoff run` leaves it out) |
| `make crossings` | each block's shortest bench at slow process, -40 C and 1.71 V, at fast process, 125 C and 1.71 V, and with passives against transistors, through benches/crossings.toml (outside CI; doc/crossings.rst records its run) |
| `make drift` | the oscillator fitted at -40, 27 and 125 C at typical process, then every channel calibrated cold on the logic's search and ramped to 125 C and back (benches/drift.toml, outside CI; doc/drift.rst records its run) |
| `make rtl-cells`, `make rtl-timing` | the logic mapped onto the slow standard cells, with its cell count and its slack before layout |
| `signoff sim signoff/invar_spur.toml noise --corner tt` | the jitter estimate by source (no row uses the bench alone; the model bench calls it at tt) |
| `make spurs` | the fractional spur over the 64 channels at the three corners and the pump's eight mismatch samples (benches/spurs.toml, outside CI because its eleven runs take about twenty minutes each) |
| `make layout` | the drawn charge pump (build/layout/cpump.gds) and the schematic that LVS matches it against |
| `make flow` | the logic through the stock OpenROAD flow and its power in a locked run |
| `bash .ci/run` | what CI runs: build, the pump's layout, tests, `signoff run` on every configuration in signoff/ side by side with up to four times as many benches as cores, each log printed whole, then each bench run's wall and CPU time and the open items |

The sign-off command `signoff` is a tool that the project needs and does not contain. `signoff run signoff/invar_spur.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification's limits (signoff/invar_spur.limits.toml, a byte-equal copy of the locked file). `signoff run signoff/cpump.toml` does the same for the drawn pump alone against its own locked limits (signoff/cpump.limits.toml). Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which CI prints.

Benches share no results and keep no cache: each bench simulates what it measures in its own run folder. Each sizes its worker pool to a share of the cores (`spice.workers`), and every ngspice run takes one of the machine's slots, one a core, held as lock files under /tmp/invar_spur_slots, so that the benches that signoff runs side by side never run more simulations than there are cores. Each bench writes its wall and CPU time into its run folder (benches/bench_time.py), and `.ci/run` prints them with their totals.

### Sign-off time

The clean-clone `.ci/run` of 396c4cb on 2026-12-23, on 8 cores with an empty HOME and nothing else running, built and tested in 116 s and started every bench run at once. It took 51 minutes 20 seconds in all, and the bench times were printed 3062 s after the build started; the three faults were caught. The bench runs, as each wrote its time (benches/bench_time.py; each ngspice run's own time is in run_times.txt beside its deck):

| Bench | tt CPU s | ss_hot CPU s | ff_cold CPU s | Longest wall s |
|---|---|---|---|---|
| vco | 509 | 606 | 676 | 2165 |
| model | 1719 | 1610 | 1731 | 2233 |
| model, R1 fault | 1691 | 1606 | 1699 | 709 |
| pump | 261 | 314 | 319 | 1671 |
| pump, 8 mismatch samples at tt | 205 to 284 each, 1780 in all | | | 1806 |
| loop | 1270 | 1542 | 1760 | 1896 |
| power | 743 | | | 1530 |
| flow (once) | 880 | | | 668 |
| ldo, outbuf, logic | 12, 79, 79 | 18, 92 | 17, 105 | 413 |
| pump_alone (cpump.toml) | 211 | 231 | 208 | 1262 |
| pump_curve (cpump.toml) | 266 | 326 | 327 | 852 |

The bench runs used 21,443 s of CPU for signoff/invar_spur.toml, faults included, and 1,569 s for signoff/cpump.toml. The clean-clone run of bbadb10 on the same machine had taken 113 minutes 52 seconds and 47,052 s of CPU, with a hand run sharing the machine for 20 minutes; its vco bench, on blocks that did not change between the two runs, took 1125 to 1416 s of CPU a corner against 509 to 676 here, so the machine ran at about twice the speed in this run, and a run on a loaded or slower machine can still pass 60 minutes (signoff/pending, ci_time).

Other tools: ngspice 45, Icarus Verilog, Verilator, Yosys, and Python 3.11 with the packages in requirements.txt.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reasons for its sizes beside the devices |
| benches/ | the scripts that run and measure the benches; benches/decks holds the fixed decks as plain ngspice decks, each run in its own folder under the corner's beside its parameters and nodeset files, so that a folder can be run again by hand with `ngspice -b NAME.sp` (with SPICE_USERINIT_DIR set as signoff sets it) |
| rtl/ | synthesisable SystemVerilog |
| model/ | the sampled loop model in Python, its pump-code rule, window and noise shaping |
| sizing/ | gm/ID, fT and CML delay tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests; tests/cases holds the inputs that the project writes |
| doc/ | interfaces, logic and registers, loop-gain window, noise estimate, crossings, drift, design review, design failures, datasheet |
