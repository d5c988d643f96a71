# vitreg

vitreg is a fully on-chip, capacitor-less low-noise LDO regulator in SKY130 for the supply of a clock PLL and its VCO. It runs from 1.62 to 1.98 V, delivers about 1.10 V at 0 to 5 mA over 0 to 100 C, and holds its output noise at 100 kHz under 60 nV/rtHz. Its reference is not a bandgap. A Vth/R current drives two large diode-connected nfet_01v8_lvt devices in series over a switched res_high_po trim segment, and a unity-gain error amplifier with a pfet_01v8 pass device copies that reference to the output, so no feedback divider adds noise. At power-up a successive-approximation search against a 1.10 V input (vbg) sets the 6-bit trim code, which is also brought out for sibling regulators. The design follows *A Novel Fully On-Chip CMOS Low-Dropout Linear Regulator with Ultra Low Noise* (Mao, He and Yan, Chinese Journal of Semiconductors, 2008), Sections 3 and 4.

## Block diagram

```
  vin ──┬───────────────┬──────────────────────────┬────────────────┐
        │               │                          │                │
  ┌─────┴─────┐   ┌─────┴──────┐ pbias  ┌──────────┴──────┐   ┌─────┴──────┐
  │ vitreg_   │   │ vitreg_    ├───────►│ vitreg_refstage │   │ vitreg_    │
  │ startup   ├──►│ bias       │  trim  │ lvt diode pair  │   │ pass       │
  └───────────┘   │ Vth/R loop │◄──────►│ RC filter with  │   │ pfet_01v8, │
                  │ constant-gm│        │ bypass switch   │   │ replica,   │
  trim[5:0] ─────►│ trim       │        └──┬───────────┬──┘   │ 2.4 nF MIM ├──► vout
  cal ───────────►│ segment,   │       vref│       vflt│      │ over MOS   │
  cmpen ─────────►│ comp. bias │           │           │      └──▲─────┬───┘
                  └──┬──────┬──┘           │           │    gate │     │ sense
                nbias│ ntail└──────────────┼───────────┼──►┌─────┴─────▼┐
                     │                     │           └──►│ vitreg_    │
                     │                     │    vout=fb ──►│ erramp,    │
                ┌────▼────────┐            │               │ 4:3:1 load │
   vbg ────────►│ vitreg_comp │◄───────────┘               └────────────┘
   cmpen (en) ─►│ comparator  ├── cmp ──► vitreg_cal (SystemVerilog) ──► trim[5:0], cal, cmpen, done
                └─────────────┘            ▲                        └─► code[5:0], done (pins)
                              clk, rst_n, track, follow, code_in[5:0], done_in
```

## Pins

The top cell vitreg has the pins in the following table. Digital levels are those of vin, and every digital pin passes a kit buffer powered from vin.

| pin | direction | function |
|---|---|---|
| vin | supply | input, 1.62 to 1.98 V |
| gnd | supply | ground |
| vbg | analog in | 1.10 V bandgap voltage, read during the search and the tracking tests |
| vout | analog out | regulated output, about 1.10 V, 0 to 5 mA |
| clk | digital in | 1 MHz calibration clock; it must run until done, and for as long as track is high |
| rst_n | digital in | power-on reset, active low, released above 1.62 V |
| track | digital in | high: after done, keep the code centred on vbg |
| follow | digital in | high: take the code of another instance from code_in and done_in |
| code_in[5:0] | digital in | code pins of the instance followed |
| done_in | digital in | done pin of the instance followed |
| code[5:0] | digital out | kept trim code, which changes only when a code is kept |
| done | digital out | calibration complete |

## Results

The figures below come from the CI run of `bash .ci/run` at commit c6ec811: `make layout-rules`, then `signoff run signoff/vitreg_ref.toml` and `signoff run signoff/vitreg.toml` at the three locked corners, tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 100 C, low R and C). The reference core is simulated from its extracted layout (capacitance only), and the error amplifier, pass device and comparator from their schematic netlists with junction areas and estimated wire loads. signoff's own table labels these rows "schematic", because not every block is drawn. The model rows come from the Verilog-A model with its parameters derived from block runs at the same corner and load. Each row names the bench that made it. The whole table, with margins, is in the datasheet ([doc/datasheet.rst](doc/datasheet.rst)).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| calibrated output error, 1 mA, logic acting | within 40 mV | +2.1 mV | -6.7 mV | -2.0 mV | startup |
| the same, 10 mismatch samples at tt | within 40 mV | -8.1 to +7.6 mV | | | startup |
| calibration done and output settled after 1.62 V, 1 mA load | at most 60 us | 26.0 us | 26.0 us | 26.0 us | startup |
| the same with no load / 55 kOhm (20 uA), settled against the steady output | at most 60 us | 26.0 / 26.0 us | 26.0 / 26.0 us | 26.0 / 26.0 us | startup_light |
| quiescent current, comparator idle | at most 380 uA (tt) | 312 uA | | | startup |
| the same, 10 mismatch samples at tt (own row) | at most 342 uA | 305 to 322 uA | | | startup |
| calibrated code | | 19 | 13 | 30 | startup |
| output move after the filter opens (own row) | within 1 mV | +0.16 mV | +0.04 mV | -0.62 mV | startup |
| output noise at 100 kHz, 1 mA | at most 60 nV/rtHz | 16.7 | 16.0 | 18.8 | noise |
| output noise, 10 kHz to 1 MHz | at most 50 uVrms (stretch) | 14.0 | 12.9 | 16.9 | noise |
| PSRR at 1 MHz, 5 mA | at least 20 dB (30 stretch) | 36.2 dB | 31.7 dB | 37.5 dB | psrr |
| phase margin, no load / 0.1 mA / 5 mA | at least 45 deg | 60 / 53 / 63 | 64 / 56 / 64 | 53 / 52 / 63 | loop |
| undershoot, 0.5 to 4 mA in 100 ns | at most 80 mV | 36.5 mV | 40.0 mV | 34.6 mV | loadstep |
| release of 5 mA: back within 10 mV / overshoot (stretch rows) | reported | 162 us / 52 mV | 197 us / 56 mV | 135 us / 50 mV | release |
| bias start-up after 1.62 V, 10 us and 1 ms ramps | at most 8 us | 0.36 / 0 us | 0.53 / 0 us | 0.00 / 0 us | biasstart |
| reference at mid code minus 1.10 V (untrimmed) | reported | +211 mV | +299 mV | +28 mV | untrimmed |
| output error at no load / 0.1 mA / 5 mA (own rows) | within 40 mV | +2.5 / +2.4 / +1.8 mV | -6.1 / -6.3 / -6.9 mV | -2.5 / -2.6 / -3.2 mV | accuracy |
| PSRR at 1 MHz, 5 mA, model minus transistors | within 3 dB | -0.76 dB | -0.48 dB | -0.99 dB | model |
| PSRR at 1 MHz, 5 mA, model alone (own row) | at least 20 dB | 35.5 dB | 31.3 dB | 36.5 dB | model |
| PSRR at 100 kHz / 10 MHz, model minus transistors (own rows) | within 3 dB | -0.39 / +0.31 dB | -0.34 / +0.15 dB | -0.62 / +0.32 dB | model |
| noise at 100 kHz, 1 mA, model minus transistors (own row) | within 1.5 dB | +0.18 dB | +0.08 dB | +0.33 dB | modelload |
| phase margin at 0.1 mA, model minus transistors (own row) | within 5 deg | +1.0 deg | +0.8 deg | +1.0 deg | modelload |
| output at 0 / 100 C minus 27 C, code found at 27 C held (reported) | | +52.5 / -142.4 mV | +52.2 / -141.9 mV | +51.9 / -140.4 mV | drift |
| tracking: output minus vbg after vbg moves two steps and back (own row) | within 40 mV | -14.4 mV | +11.5 mV | +13.0 mV | tracking |
| tracking: largest output move of one test (own row) | within 1.5 mV | +0.66 mV | +0.56 mV | -0.86 mV | tracking |
| tracking: code steps up / down, code changes late in a hold (own rows) | at least 1 / 0 | 1, 1 / 0 | 2, 1 / 0 | 2, 1 / 0 | tracking |
| follower's output error after its done, track low (own row) | within 40 mV | +3.1 mV | -6.4 mV | -3.2 mV | sibling |
| the same, 10 mismatch samples at tt | within 40 mV | -11.9 to +25.9 mV | | | sibling |
| follower's done after the leader's (own row) | at most 5 us | 4.0 us | 4.0 us | 4.0 us | sibling |
| pair-sequence errors, two logic copies in one d_cosim against the RTL | 0 | 0 | | | pairseq |
| logic bench failures, RTL around the model (18 cases) | 0 | 0 | | | logicbench |
| unknown outputs / sequence errors after reset in Icarus | 0 | 0 / 0 | | | resettest |
| violations after routing, stock OpenROAD flow | 0 | 0 | | | flow |
| setup / hold slack, slow Liberty view, 5% derate | at least 0 ns | 795 / 1.15 ns | | | flow |
| setup / hold slack, fast Liberty view, 5% derate | at least 0 ns | 798 / 0.21 ns | | | flow |

The drawn reference core has its own configuration, signoff/vitreg_ref.toml. In the same CI run both configurations ended in SIGNOFF PASS, and `make layout-rules` found no antenna violation and no shape across a MIM edge on the reference core and the output capacitor unit (signoff runs neither check, which signoff/pending states). The reference core showed no DRC error in Magic or in the kit's KLayout deck, an LVS match, start-up within 0.53 us of the input reaching 1.62 V at every corner and both ramps on the extracted netlist, and the layout fault caught. The regulator met every binding row, every stretch row and every own row at every corner and under mismatch, and its five planted faults were caught (comparator inputs swapped, the pass device and its mirror at L = 0.15 um on the transistors and on the model, the inverted bit-clear decision in the logic, and a register left out of the logic's reset branch). The whole CI run took 11.3 minutes on 8 cores and 65 minutes of CPU.

With track high the logic keeps the code centred on vbg as the die temperature moves, and with follow high a regulator takes its code from another instance. The datasheet's section 10 describes both modes, the tracking record over 0 to 100 C on the model (`make tracking-record`) and the follower's error budget.

## Sign-off

The project needs the `signoff` command, which is installed on the design machine. It runs the benches at every corner, holds each figure to the specification's limits (locked copies in `signoff/vitreg.limits.toml` and `signoff/vitreg_ref.limits.toml`, and the limits of the amplifier, comparator and pass cell, which wait for their drawings), plants the faults in `tests/faults/` and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Two commands do all the set-up on a fresh machine, each installing the Python packages it needs and building the netlists, the layout of the reference core and the logic library first.

| command | what it does |
|---|---|
| `make calibrate` | whole-circuit calibration at the typical corner (startup bench), printing the code, the output error and the start-up time |
| `make check` | unit tests, then `signoff run` of signoff/vitreg_ref.toml (the drawn reference core) and of signoff/vitreg.toml (the regulator), and the pending list |
| `make crossings` | the shortest benches of each block at six crossed corners outside the sign-off set, recorded in doc/crossings.txt (too long for CI) |
| `make layout-picture` | the PNG of the reference core's layout in doc/img |
| `make layout-rules` | the project's own layout checks, which signoff does not run: Magic's antenna check and SkyWater's capm.10 (no shape across a MIM edge) on the reference core and the output capacitor unit; CI runs it before `make check` |
| `make capunit` | the output capacitor unit (a 30 x 30 um MIM over a 20/20 nfet) in build/layout |
| `make model` | the Verilog-A model of the core, compiled by OpenVAF into build/model (also part of every build) |
| `make flow` | the calibration logic through the stock OpenROAD flow on sky130hd, routed and timed at the slow and fast corners, in build/flow |
| `make alternatives` | the device-choice and headroom decks behind the datasheet's design choices, recorded in doc/alternatives.txt |
| `make calspread` | the calibration on the model over sampled thresholds and temperatures at the three corners, recorded in doc/calspread.txt and doc/img/calspread.png (too long for CI) |
| `make tracking-record` | a leader and a follower on the model with the logic at the product's tracking period, over a 0 to 100 C ramp and back with track low and high, recorded in doc/tracking.txt and doc/img/tracking.png (too long for CI) |

CI runs `bash .ci/run`, which installs the system and Python packages it uses and then calls `make check`. The design tools must be on the PATH: ngspice 45 (with Verilator for d_cosim), xschem, Verilator, Magic, netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenSTA, and signoff, with the SKY130 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`.

## Repository

The folders hold the following.

| folder | contents |
|---|---|
| xschem/ | leaf schematics: vitreg_startup, vitreg_bias, vitreg_refstage, vitreg_erramp, vitreg_pass, vitreg_comp |
| layout/ | Magic Tcl scripts of the reference core (ref_bias, ref_stage and the top cell vitreg_ref) and of the output capacitor unit, the own layout checks and the layout picture script |
| spice/ | levels above: vitreg_ref, vitreg_core, vitreg, vitreg_logic (d_cosim and kit standard cells), and vitreg_pair (two regulators whose logic copies share one d_cosim instance) |
| rtl/ | calibration logic vitreg_cal, its d_cosim wrapper and the two-copy wrapper |
| model/ | Verilog-A model of the core, the subcircuit that puts it in place of the transistors, and the derivation of its parameters from block runs |
| flow/ | OpenROAD flow script, its configuration, constraints and timing script for vitreg_cal |
| benches/ | ngspice decks, measurement scripts, the model's parameter derivation and bench, the logic bench, the reset test and its Icarus testbenches, the calibration spread, the tracking record and the configurations of the make targets outside CI |
| signoff/ | sign-off configurations of the regulator and of the drawn reference core, the locked limits and the pending list |
| tests/ | unit tests, and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes and plots |
