# vitreg

vitreg is a fully on-chip, capacitor-less low-noise LDO regulator in SKY130 for the supply of a clock PLL and its VCO. It runs from 1.62 to 1.98 V, delivers about 1.10 V at 0.1 to 5 mA over 0 to 100 C, and holds its output noise at 100 kHz under 60 nV/rtHz. Its reference is not a bandgap. A Vth/R current drives two large diode-connected nfet_01v8_lvt devices in series over a switched res_high_po trim segment, and a unity-gain error amplifier with a pfet_01v8 pass device copies that reference to the output, so no feedback divider adds noise. At power-up a successive-approximation search against a 1.10 V input (vbg) sets the 6-bit trim code, which is also brought out for sibling regulators. The design follows *A Novel Fully On-Chip CMOS Low-Dropout Linear Regulator with Ultra Low Noise* (Mao, He and Yan, Chinese Journal of Semiconductors, 2008), Sections 3 and 4.

## Block diagram

```
  vin ──┬───────────────┬──────────────────────────┬────────────────┐
        │               │                          │                │
  ┌─────┴─────┐   ┌─────┴──────┐ pbias  ┌──────────┴──────┐   ┌─────┴──────┐
  │ vitreg_   │   │ vitreg_    ├───────►│ vitreg_refstage │   │ vitreg_    │
  │ startup   ├──►│ bias       │  trim  │ lvt diode pair  │   │ pass       │
  └───────────┘   │ Vth/R loop │◄──────►│ RC filter with  │   │ pfet_01v8, │
                  │ constant-gm│        │ bypass switch   │   │ 2 nF MIM   ├──► vout
  code[5:0] ─────►│ trim       │        └──┬───────────┬──┘   └─────▲──────┘
  cal ───────────►│ segment    │       vref│       vflt│            │ gate
                  └──┬──────┬──┘           │           │      ┌─────┴──────┐
                nbias│ ntail└──────────────┼───────────┼─────►│ vitreg_    │
                     │                     │           └─────►│ erramp inp │
                ┌────▼────────┐            │        vout=fb ─►│ 4:3:1 load │
   vbg ────────►│ vitreg_comp │◄───────────┘                  └────────────┘
   cal (en) ───►│ comparator  ├── cmp ──► vitreg_cal (SystemVerilog, SAR) ──► code[5:0], cal, done
                └─────────────┘            clk, rst_n ──┘
```

## Results

The figures below come from one `signoff run signoff/vitreg.toml` on the schematic netlists (junction areas and estimated wire loads, no layout yet) at the three locked corners: tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 100 C, low R and C). Each row names the bench that made it. The whole table, with every corner, is in the datasheet ([doc/datasheet.rst](doc/datasheet.rst)).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| calibrated output error, 1 mA, logic acting | within 40 mV | -4.1 mV | +4.8 mV | +3.6 mV | startup |
| the same, 10 mismatch samples at tt | within 40 mV | -7.4 to +8.0 mV | | | startup |
| calibration done and output settled after 1.62 V | at most 60 us | 26.0 us | 26.0 us | 26.0 us | startup |
| quiescent current, comparator idle | at most 380 uA (tt) | 359 uA | | | startup |
| calibrated code | | 19 | 14 | 31 | startup |
| output noise at 100 kHz, 1 mA | at most 60 nV/rtHz | 23.2 | 26.5 | 22.6 | noise |
| output noise, 10 kHz to 1 MHz | at most 50 uVrms (stretch) | 19.1 | 21.2 | 19.7 | noise |
| PSRR at 1 MHz, 5 mA | at least 20 dB (30 stretch) | 29.9 dB | 23.2 dB | 33.5 dB | psrr |
| phase margin, 0.1 mA / 5 mA | at least 45 deg | 64 / 88 | 67 / 94 | 64 / 83 | loop |
| undershoot, 0.5 to 4 mA in 100 ns | at most 80 mV | 47.4 mV | 58.5 mV | 39.4 mV | loadstep |
| bias start-up after 1.62 V, 10 us and 1 ms ramps | at most 8 us | 0 / 0 us | 0 / 0 us | 0 / 0 us | biasstart |
| reference at mid code minus 1.10 V (untrimmed) | reported | +201 mV | +291 mV | +19 mV | untrimmed |
| output error at 0.1 mA / 5 mA (own row) | within 40 mV | -3.9 / -4.8 mV | +4.4 / +3.3 mV | +3.4 / +2.7 mV | accuracy |

The sign-off verdict is SIGNOFF OPEN. Every binding transistor row is met at every corner. The PSRR stretch row (30 dB) is missed at tt and ss_cold and gates nothing. Every part that is not built yet (the Verilog-A model, the logic bench, reset test and flow, the layout of the reference core and three of the four planted faults) stands in [signoff/pending](signoff/pending) with its reason, as does one design target that is missed (the output moves 3 to 8 mV after the filter opens, against 1 mV).

## Sign-off

The project needs the `signoff` command, which is installed on the design machine. It runs the benches at every corner, holds each figure to the specification's limits (a locked copy in `signoff/vitreg.limits.toml`), plants the faults in `tests/faults/` and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Two commands do all the set-up on a fresh machine, each installing the Python packages it needs and building the netlists, the layout of the reference core and the logic library first.

| command | what it does |
|---|---|
| `make calibrate` | whole-circuit calibration at the typical corner (startup bench), printing the code, the output error and the start-up time |
| `make check` | unit tests, then `signoff run` of signoff/vitreg_ref.toml (the drawn reference core) and of signoff/vitreg.toml (the regulator), and the pending list |
| `make crossings` | the shortest benches of each block at six crossed corners outside the sign-off set, recorded in doc/crossings.txt (too long for CI) |
| `make layout-picture` | the PNG of the reference core's layout in doc/img |

CI runs `bash .ci/run`, which installs the system and Python packages it uses and then calls `make check`. The design tools must be on the PATH: ngspice 45 (with Verilator for d_cosim), xschem, Verilator, Magic, netgen, KLayout and signoff, with the SKY130 PDK under `$PDK_ROOT`.

## Repository

The folders hold the following.

| folder | contents |
|---|---|
| xschem/ | leaf schematics: vitreg_startup, vitreg_bias, vitreg_refstage, vitreg_erramp, vitreg_pass, vitreg_comp |
| layout/ | Magic Tcl scripts of the reference core (ref_bias, ref_stage and the top cell vitreg_ref) and the layout picture script |
| spice/ | levels above: vitreg_ref, vitreg_core, vitreg, and vitreg_logic (d_cosim and kit standard cells) |
| rtl/ | calibration logic vitreg_cal and its d_cosim wrapper |
| benches/ | ngspice decks, the measurement script and the crossed-corner configuration |
| signoff/ | sign-off configurations of the regulator and of the drawn reference core, the locked limits and the pending list |
| tests/ | unit tests, and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes and plots |
