# invar-spur

invar-spur is a 3 GHz fractional-N clock generator for a BiCMOS system on chip in IHP SG13G2, delivered with the low-noise regulator that feeds its oscillator. A 125 MHz reference sets the output between 2.925 and 3.075 GHz through a 16-to-31 CML divider driven by a third-order MASH modulator. The loop is a type-II charge-pump PLL whose CML detector drives a differential pump with its currents steered to the supply rail when off, so the pump's common-mode loop only replaces the charge of the minimum pulse, and up/down mismatch is the one nonlinearity left to fold modulator noise into tones.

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

Every figure below is from the schematic (no block is drawn yet) and from a `.ci/run` of commit 2bcbf27 in a fresh clone with an empty HOME on 2026-12-20 (`signoff run signoff/invar_spur.toml`, SIGNOFF OPEN), whose worst corner is named. The benches now feed the oscillator from the real bandgap, bias and regulator. Rows that are not met or not built stand in signoff/pending. The later commits change documents, one error message, the logic's fast-lock reset value (4 us in place of 2 us, after which the logic bench alone gave 0 failures again and the logic fault 53), the pump bench's printed figures (the derived cm_charge_fc is gone) and a check on the model bench's common-mode charge. A second `.ci/run` on 8f7522c had passed its 637 tests and repeated every pump figure above at the three corners and the first two samples when the session ended, before its sign-off finished.

| Row | Limit | Figure | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| range_low | at most 2925 MHz | 2892 MHz | ff_cold | vco, oscillator on the real bandgap and ldo with its divider and buffer loads | met |
| range_high | at least 3075 MHz | 3127 MHz | ss_hot | vco | met |
| band_overlap | at least 25 % | 44.1 % (67.5 MHz) | ss_hot | vco | met |
| ref_spur | at most -40 dBc | -69.0 dBc | ff_cold | pump, in lock with the common mode settled, pump fed by the bias block | met |
| ref_spur_mismatch | at most -40 dBc | -70.3 dBc | tt, sample 1 of 8 | pump | met |
| ref_spur_stretch | at most -45 dBc | -69.0 dBc | ff_cold | pump | met (stretch) |
| supply_rejection | at least 30 dB | 30.2 dB | ss_hot | ldo, oscillator as load | met, 0.2 dB to spare |
| output_swing | at least 400 mV | 491 mV | ss_hot | outbuf, oscillator on the real references into the buffer and 100 ohm | met |
| logic_bench | 0 failures | 0 of 222 checks | no corner | logic, cocotb around the model, reset test in Icarus | met |
| lock_typical, lock_corners, model_agreement | | no figure | | loop: no transient operating point (tt in the whole transistor IP, ss_hot in the pump-gain deck, ff_cold in the oscillator decks) | open |
| bandwidth_min, bandwidth_max, phase_margin, lock_time, jitter | | no figure | | model: no transient operating point in its first oscillator deck | open |
| frac_spur | | no figure | | spurs (left out of the configuration) | open |
| power | | not built | | power | open |
| flow_violations, slack_slow, slack_fast | | not built | | flow | open |

The logic fault (the long count compared with 128 Nint instead of 128 N) is caught by the logic bench. The model alone, on the first oscillator's tuning with the corners derived, gives 1.78 to 2.07 MHz and at least 63.3 degrees over the 64 channels' window at every corner, with the pump code from ICP_TABLE (doc/loop_window.rst), and the jitter estimate from benches/noise.py alone gives 1.97 ps at tt (doc/noise.rst). Neither is a bench figure of this run.

Other figures of the same run, at tt, ss_hot and ff_cold: the bands span 169 to 227, 150 to 205 and 186 to 246 MHz, Kvco runs 105 to 154 MHz/V with 16 to 19 % within a band, the common-mode gain is -16.7, -24.5 and -8.6 MHz/V, frequency pushing from vdda through the regulator is +5.2, -0.24 and -3.3 MHz/V, the control port is 2.43, 2.77 and 2.28 pF a line at zero control, and the least divider-input amplitude is 0.314, 0.206 and 0.384 V peak a side. The pump gives 335, 290 and 392 uA at code 8 with a 158, 207 and 121 ps minimum pulse.

Bench wall times in that run, on 8 cores shared by every bench (tt, ss_hot, ff_cold): vco 1210, 1370 and 1686 s; pump 1041, 1107 and 1151 s, and 1076 to 1209 s a mismatch sample; ldo 24, 35 and 38 s; outbuf 182, 234 and 265 s; loop 494, 400 and 124 s to its failure; model 73, 88 and 75 s to its failure; logic 51 s. The sign-off took 2404 s and the whole `.ci/run` 43 minutes.

## Running

On a fresh machine with the kit under `$PDK_ROOT` and the tools named below:

| Command | What it does |
|---|---|
| `python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make loop` | the main job: the closed loop at tt, printing its figures and writing doc/plots/lock.png; in this cut it stops where the whole transistor IP finds no operating point (see Results) |
| `PATH=$PWD/build/venv/bin:$PATH make test` | the tests that CI runs |
| `make divider` | the divider bench at the three corners (no row uses it, so `signoff run` leaves it out) |
| `make crossings` | each block's shortest bench at slow process, -40 C and 1.71 V, at fast process, 125 C and 1.71 V, and with passives against transistors, through benches/crossings.toml (outside CI; doc/crossings.rst records its run) |
| `make rtl-cells`, `make rtl-timing` | the logic mapped onto the slow standard cells, with its cell count and its slack before layout |
| `signoff sim signoff/invar_spur.toml noise --corner tt` | the jitter estimate by source (no row uses the bench alone; the model bench calls it at tt) |
| `bash .ci/run` | what CI runs: build, tests, `signoff run` on every configuration in signoff/, then the open items |

The sign-off command `signoff` is a tool that the project needs and does not contain. `signoff run signoff/invar_spur.toml` runs every bench at the typical, slow-hot and fast-cold corners and holds each figure to the specification's limits (signoff/invar_spur.limits.toml, a byte-equal copy of the locked file). Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, which CI prints.

Other tools: ngspice 45, Icarus Verilog, Verilator, Yosys, and Python 3.11 with the packages in requirements.txt.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with the reasons for its sizes beside the devices |
| benches/ | ngspice decks and the scripts that run and measure them |
| rtl/ | synthesisable SystemVerilog |
| model/ | the sampled loop model in Python, its pump-code rule, window and noise shaping |
| sizing/ | gm/ID, fT and CML delay tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | unit tests; tests/cases holds the inputs that the project writes |
| doc/ | interfaces, logic and registers, loop-gain window, noise estimate, crossings, design review, design failures, datasheet |
