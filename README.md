# begonia-therm

begonia-therm is a duty-cycled temperature sensor macro for a SKY130 power-management chip. It reads the die temperature from -40 to 125 C on a 1.62 to 1.98 V supply, with one trim point at 27 C. The conversion is in the time domain: a ramp turns each input voltage into a pulse edge, and a gated ring oscillator measures the time between two edges. The ring is read at every stage, so one LSB is one stage delay (about 3 ns). Constant time-offset injection adds a fixed Tcom to every time difference, so the ring never runs in its dead zone where the difference crosses zero.

A reading is three conversions through one path:

| Conversion | Ramp inputs | Result |
|---|---|---|
| Z | time path shorted | Z, the count of Tcom alone |
| X | a dVBE against VBE | X = sign x (count - Z) |
| S | VBE + a dVBE against ground | S = count - Z |

The host computes mu = (S + X) / (2 S) and T = A mu + B. A and B are fitted by `scripts/fit_constants.py` from typical transistor readings at -40, 27 and 125 C into `benches/constants.json`, whose run field names the readings.

```
            +-------+  ib   +----------+ pg  +-------------------------------+ vp  +----------+ tinp +-------+ sign
 en,clk --> | logic |-pd-> | bias     |---->| ptat_amp -> frontend          |---->| vtc_comp |----->| tcomp |------> logic
            | (SV)  |      +----------+     |  Q1:Q8, Qv, R1, R2, 7-bit DAC | vn  | vtc_comp |----->|       |
            |       |-trim, mode, track ----------------------------------->+---->+----------+ tinn +-------+
            |       |-ramp_rst--> vtc_ramp (MIM) --ramp--> both vtc_comp            |  |
            |       |               tinp, tinn -> ctoi --window--> gro --p[4:0]--> ring_readout (kit cells)
            +-------+<------------------------------ read ------------------------- r[7:0], t[4:0] --+
```

## Blocks

| Block | Source | Function |
|---|---|---|
| bias | xschem/bias.sch | Beta-multiplier reference with one-shot start-up, five 0.25 uA outputs |
| ptat_amp | xschem/ptat_amp.sch | Amplifier of the PTAT loop, with the loop's start-up |
| frontend | xschem/frontend.sch | 1:8 pnp_05v5 core, Qv, R1 and R2 in res_high_po, 7-bit trim DAC, pair select |
| vtc_ramp | xschem/vtc_ramp.sch | Ramp on cap_mim_m3_1 from a self-cascoded lvt source |
| vtc_comp | xschem/vtc_comp.sch | AC-coupled, auto-zeroed threshold comparator (two copies) |
| tcomp | xschem/tcomp.sch | Time comparator that stores which comparator fired first |
| ctoi | xschem/ctoi.sch | Constant time-offset injection from replicas of the ring's stages |
| gro | xschem/gro.sch | Five-stage current-starved ring, gated by the window, with keepers that hold its phase and a Schmitt tap on every node |
| ring_readout | spice/ring_readout.sp | Eight-bit ripple counter of p0 rises and the gates that show it and the taps only after the window, in kit cells |
| sensor_analog, time_path, control_buffers | spice/ | Hand-written levels above the leaves |
| logic | rtl/ | Sequencer and the phase decoder, in SystemVerilog |

The trim search, the real-number model, the drawn front end, the OpenROAD flow and the tester procedure are not built yet. They are listed in `signoff/pending`.

## Macro ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | Sequencer clock, 4 MHz; it may run while en is low |
| en | input | A rising edge wakes the sensor and takes one reading; low powers every block down and holds the logic in reset |
| start | input | A pulse while en is high takes another reading without the wake-up wait |
| trim_in[6:0] | input | Trim code held by the host |
| cal, expected[15:0] | input | Reserved for the trim search, which is not built yet |
| x[12:0], s[11:0], z[11:0] | output | Signed X, S and Z of the last reading, valid until en falls |
| done | output | High for one clk cycle when a reading is complete |
| timed_out | output | A conversion of the last reading ran 80 clk cycles past ramp release |
| trim[6:0], cal_done | output | Trim code in use; end of a search |

## Results

The table gives every row of the specification with its latest figure. "CI" is the run of `bash .ci/run` on a clean clone of commit 032ae3f (`signoff run signoff/begonia.toml`), on schematics with estimated wire loads. Block figures come from `signoff sim signoff/begonia.toml BENCH --corner CORNER` on the same schematics. Nothing here comes from an extracted layout, because the front end is not drawn yet.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| ptat_phase_margin | at least 45 deg | 49.3 deg (ff_hot), 50.0 (tt), 53.0 (ss_cold) | CI | schematic |
| bias_startup | at most 10 us | 0.76 us worst (ss_cold) | CI | schematic |
| ptat_startup | at most 10 us | 10.64 us at ss_cold, missed; 7.67 at tt, 5.57 at ff_hot | CI | schematic |
| reading_typical | within 2 C, tt, code 64 | -40 C: +0.05, 27 C: -0.09, 125 C: +0.04 C | reading bench, outside CI | schematic |
| resolution | at most 0.5 C a code | 0.38 C (tt), 0.37 C (ss_cold), 0.46 C (ff_hot) | reading bench, outside CI | schematic |
| reading_corners | within 10 C | tt at 27 C: -0.09 C, ss_cold at -40 C: +2.78 C; ff_hot not measured yet | reading bench, outside CI | schematic |
| energy, standby | at most 2 nJ, 50 nA | not measured | power bench, outside CI | |
| inaccuracy, inaccuracy_mismatch | within 3 C | not measured | inaccuracy bench, outside CI | |
| reversals, missing_codes | 0 | not measured | steps bench, outside CI | |
| supply_shift | within 1 C | not measured | supply bench, outside CI | |
| first_reading_time, first_reading_error | 50 us, 1 C | not measured | first bench, outside CI | |
| model_agreement, logic_bench, logic_reset, flow rows | see the specification | not built | | |

The reading figures come from `signoff run signoff/begonia.toml` on commit 04c1278, when the reading bench was still in CI, converted with `benches/post.py` and the constants above. A and B were fitted from the same three typical readings, so the typical errors are the residuals of a straight line through mu, not an independent check. The counts were:

| Corner and temperature | Z | X | S | S crossing after ramp release |
|---|---|---|---|---|
| tt, -40 C | 4 | -217 | 761 | 4.43 us |
| tt, 27 C | 4 | -91 | 929 | 3.67 us |
| tt, 125 C | 4 | 189 | 1069 | 2.98 us |
| ss_cold, 27 C | 4 | -96 | 965 | 4.91 us |
| ss_cold, -40 C | 4 | -232 | 836 | 6.54 us |
| ff_hot, 27 C (`make reading CORNER=ff_hot`, commit e810b85) | 4 | -76 | 778 | 2.67 us |

In that run the ff_hot readings decoded the result pins while they were still switching (design notes). Each tt reading took 65 to 80 min of one core, and the ss_cold reading at -40 C about 95 min, with eight runs side by side.

Block figures that the rows depend on:

| Figure | Value | Bench and corner |
|---|---|---|
| PTAT amplifier offset sigma | 2.39 mV over 30 mismatch samples, against a 0.2 mV budget | amp_offset_tb, tt |
| a at codes 0, 64, 127 | 9.93, 10.49, 11.15 | frontend_tb, tt |
| dVBE, I_P | 54.4 mV, 1.99 uA | frontend_tb, tt |
| R2 bottom switch | 225 ohm to ground, 148 ohm to E | frontend_tb, tt |
| Offset-injection N = (Tcom + restart phase) / T | 4.29 (tt), 4.24 (ss_cold), 4.39 (ff_hot) | time_tb |
| Ring period | 3.47 ns (tt), 4.50 (ss_cold), 3.29 (ff_hot), with a fixed 0.25 uA bias | time_tb |
| Ramp slope, 0.2 to 1.2 V | 0.361 V/us (tt), 0.322 (ss_cold), 0.409 (ff_hot), with a fixed 0.25 uA bias | vtc_tb |
| Ramp slope near 1.4 V over slope near 0.4 V | 0.985 (tt), 0.978 (ss_cold), 0.984 (ff_hot) | vtc_tb |
| Lowest comparator top plate after a 1.40 V step | 0.141 V (tt), 0.210 (ss_cold), 0.038 (ff_hot) | vtc_tb |
| Crossing shift V_s, ramp kick at a trip | 93 mV and 0.011 mV at ff_hot | vtc_tb |

## Running it

You need the tools that CI installs or finds (`.ci/run`): ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys, Python 3 with pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Take one transistor reading at 27 C on the typical corner, which prints the counts and the temperature:

```
make reading-27
```

Run the project's tests and every sign-off configuration, as CI does:

```
make check
```

`make` alone builds the netlists of the leaf schematics, the logic for d_cosim and the logic mapped to sky130_fd_sc_hd for the power bench, all under `build/`. `python3 scripts/fit_constants.py` reruns the typical readings and writes `benches/constants.json`.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| reading | deck, logic in d_cosim | error_c, resolution_c, counts, S crossing time |
| power | deck, logic as mapped kit cells, clk running | standby_na, energy_nj |
| inaccuracy | command: a 27 C reading, the trim code from it, a reading at the row's temperature | error_c |
| steps | deck, VTC inputs from 140 kohm, quarter-LSB steps with the LSB measured in the run | reversals, missing_codes, code0_width_lsb |
| supply | deck, readings at 1.62 and 1.98 V in one run | shift_c |
| first | deck, first reading and a reading 200 us later | time_us, error_c |
| loop | deck, PTAT loop gain | phase_margin_deg |
| startup | deck, from enable | bias_us, ptat_us |

Block benches are in `benches/blocks/`. Design notes are in `doc/design_notes.md`, and the design review table is in `doc/design_review.rst`.

## CI

`.ci/run` installs pytest, checks the tools, creates the xschem folder in an empty HOME and runs `make check`: the build, the project's pytest, then `signoff run` on every configuration in `signoff/`. It passes on SIGNOFF OPEN and fails on SIGNOFF FAIL. On a clean clone of commit 032ae3f, `make check` took 15 s on 8 cores, against an aim of 30 minutes.

CI holds only the short benches. One transistor reading takes more than 60 CPU-minutes with the charge tolerance that a correct Z count needs (design notes), so the reading, power, supply, first, steps and inaccuracy benches are in `benches/long.toml`, run with `make reading`, `make power` and so on (`CORNER=ss_cold` picks a corner). Their rows stay on the pending list until they run in CI.
