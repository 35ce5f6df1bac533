# begonia-therm

begonia-therm is a duty-cycled temperature sensor macro for a SKY130 power-management chip. It reads the die temperature from -40 to 125 C on a 1.62 to 1.98 V supply, with one trim point at 27 C. The conversion is in the time domain: a ramp turns each input voltage into a pulse edge, and a gated ring oscillator measures the time between two edges. The ring is read at every stage, so one LSB is one stage delay (about 3.5 ns). Constant time-offset injection adds a fixed Tcom to every time difference, so the ring never runs in its dead zone where the difference crosses zero.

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
            |       |               tinp, tinn -> ctoi --window--> gro --p[4:0]--+
            +-------+<----------------------------------------------------------------+
```

## Blocks

| Block | Source | Function |
|---|---|---|
| bias | xschem/bias.sch | Beta-multiplier reference with one-shot start-up, five 0.25 uA outputs |
| ptat_amp | xschem/ptat_amp.sch | Amplifier of the PTAT loop, with the loop's start-up |
| frontend | xschem/frontend.sch | 1:8 pnp_05v5 core, Qv, R1 and R2 in res_high_po, 7-bit trim DAC, pair select. The DAC is monotonic at 27 C at every corner, about 0.1 % of a a code, +-6.7 % in all |
| vtc_ramp | xschem/vtc_ramp.sch | Ramp on cap_mim_m3_1 from a gain-boosted cascoded lvt source |
| vtc_comp | xschem/vtc_comp.sch | AC-coupled, auto-zeroed threshold comparator (two copies) |
| tcomp | xschem/tcomp.sch | Time comparator that stores which comparator fired first |
| ctoi | xschem/ctoi.sch | Constant time-offset injection: one line of three replicas of the ring's stage, started when both comparator outputs are up, so the window is \|dt\| + Tcom wide for either sign; a pd input parks the line |
| gro | xschem/gro.sch | Five-stage current-starved ring, gated by the window, with keepers that hold its phase, a Schmitt tap on stage 1 and clocked taps on stages 2 to 5 that hold while the window is open |
| sensor_analog, time_path, control_buffers | spice/ | Hand-written levels above the leaves |
| logic | rtl/ | Sequencer, trim search, period counter and phase decoder, in SystemVerilog |
| model | model/begonia_model.sv | Real-number model of the analog chain for the logic bench, with parameters from the block benches (`scripts/model_params.py`, tt only so far) |

The drawn front end is not built yet, and the model has parameters at tt only. Both are listed in `signoff/pending`. `scripts/trim_procedure.py` is the tester's trim procedure.

## Logic

The logic counts the ring's periods itself. An 8-bit counter is clocked by the rising edge of tap p0 and cleared asynchronously while ring_rst is high. At the clk edge that first sees both comparator outputs risen, the phase decoder turns the count and the five taps into a count of stage delays, and that value is captured before ring_rst rises. The taps of stages 2 to 5 are held while the window is open, so p0 is the only tap that switches while the ring runs. The counter is read only after the ring has stopped, so its clock domain needs no synchronizer.

The trim search is a successive approximation from code 64. For each bit from the top it takes four readings and clears the bit when 2^15 sum(S + X) exceeds expected x sum(S), because a higher code raises a and with it mu. It waits 16 clk cycles for the front end after each change of code, and a search takes 28 readings, about 420 us on the model (logic bench, commit d79cf16). It keeps the largest code whose reading does not exceed the expected mu, so it can end one code (about 0.18 C) below the nearest. You trim a part as `scripts/trim_procedure.py` does: hold it at 27 C, write the expected word, raise cal, wait for cal_done, store trim and drive it onto trim_in from then on.

In the benches the logic runs in Icarus through d_cosim (`spice/logic_cosim.sp`). Every logic input, p0 among them, passes one adc_bridge with a single threshold at vdd/2. A bridge with a band between its thresholds would show each p0 rise as two rising edges and double every count, so the reading bench fails when Z differs from floor(N) taken from the waveforms.

| Signal | Direction at the logic | Description |
|---|---|---|
| phase[4:0] | input | Ring taps p4 to p0, of which phase[0] also clocks the period counter |
| tinp, tinn, sign | input | Comparator outputs and the time comparator's decision |
| pd | output | Powers the analog blocks down while the logic is in reset |
| track, ramp_rst, zero, mode_x, mode_s | output | Conversion controls |
| ring_rst | output | Holds the ring, the time comparator and the period counter in reset outside the ramp |
| trim[6:0] | output | Trim code to the DAC |

## Macro ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | Sequencer clock, 4 MHz; it may run while en is low |
| en | input | A rising edge wakes the sensor and takes one reading; low powers every block down and holds the logic in reset. Hold en low until vdd is within 1.62 to 1.98 V, and take it low again after vdd has fallen below 1.62 V, because the reference starts only when en rises with the supply up |
| start | input | A pulse while en is high takes another reading without the wake-up wait |
| trim_in[6:0] | input | Trim code held by the host. Each code raises a by about 0.1 %; trim at 27 C, where the DAC is monotonic at every corner |
| cal, expected[15:0] | input | A rising edge of cal starts the trim search against the expected mu, written as mu x 2^16 (`python3 scripts/trim_procedure.py --temp 27` prints the word) |
| x[12:0], s[11:0], z[11:0] | output | Signed X, S and Z of the last reading, valid until en falls |
| done | output | High for one clk cycle when a reading is complete |
| timed_out | output | A conversion of the last reading ran 80 clk cycles past ramp release |
| trim[6:0], cal_done | output | Trim code in use. After a search, trim holds its result and cal_done stays high until en falls or cal rises again; otherwise trim follows trim_in |

## Results

The table gives every row of the specification with its latest figure. "CI" is the run of `bash .ci/run` on a clean clone of commit ab1cb9d (`signoff run signoff/begonia.toml`), whose figures equal those of the run on commit 9463823, on schematics with estimated wire loads. Other figures come from `signoff sim CONFIG BENCH --corner CORNER` on the commit given. Nothing here comes from an extracted layout, because the front end is not drawn yet.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| ptat_phase_margin | at least 45 deg | 58.0 deg (tt), 59.1 (ss_cold), 58.9 (ff_hot) | CI | schematic |
| bias_startup | at most 10 us | 0.66 us (tt), 0.76 (ss_cold), 0.61 (ff_hot) | CI | schematic |
| ptat_startup | at most 10 us | 5.20 us (tt), 7.70 (ss_cold), 3.62 (ff_hot) | CI | schematic |
| ramp_boost_phase_margin (own row) | at least 45 deg | 67.4 deg (tt), 66.8 (ss_cold), 70.6 (ff_hot) | CI | schematic |
| trim_dac_monotonic (own row) | above 0 steps | 0.87 steps (tt), 0.26 (ss), 0.90 (ff), at 27 C | CI | schematic |
| macro_logic_inputs (own row) | 0 pins | 0 of 35 logic inputs tied to a supply or unconnected in the macro | CI | macro netlist |
| reading_typical | within 2 C | +0.11 C at -40 C, -0.55 C at 27 C, +0.24 C at 125 C (tt) | CI | schematic |
| reading_corners | within 10 C | -0.55 C (tt, 27 C), -4.64 C (ss_cold, -40 C), +0.19 C (ff_hot, 125 C) | CI | schematic |
| resolution | at most 0.5 C a code | 0.341 C (tt), 0.347 (ss_cold), 0.382 (ff_hot), at 27 C | CI | schematic |
| energy | at most 2 nJ | not measured whole: the power bench's chain deck reads 0.751 nJ for the analog supply from enable to done on the current ctoi with the earlier amplifier, and its logic deck on the 1,071-cell mapping did not finish (pending) | power bench, outside CI, b9bc545 | schematic |
| standby | at most 50 nA | not measured whole: the chain deck reads 3.86 nA for the analog supply powered down with clk running; the logic's leakage is not measured (pending) | power bench, outside CI, b9bc545 | schematic |
| inaccuracy | within 3 C | +1.07 and +0.52 C (tt, 97cdf90), -2.62 and +0.45 C (ss_cold), +0.72 and -0.13 C (ff_hot) (aa55a01, earlier amplifier), at -40 and 125 C after the 27 C trim | inaccuracy bench, outside CI | schematic |
| inaccuracy_mismatch | within 3 C | met by all 8 samples at tt: +0.41 to +2.21 C at -40 C and -0.98 to +2.03 C at 125 C after the trim, from -6.44 to +3.30 C untrimmed at 27 C (samples 1 to 4 by `signoff sim`, 5 to 8 by hand with its headers and seeds) | inaccuracy bench, outside CI, 97cdf90 | schematic |
| reversals, missing_codes | 0 | 0 and 0 at every locked corner: code 0 1.00 LSB wide at tt (fe221d2), 0.50 at ss_cold and 1.50 at ff_hot (b9bc545) | steps bench, outside CI | schematic |
| supply_shift | within 1 C | +0.53 C (tt), +0.33 (ss_cold), +0.19 (ff_hot), from 1.62 to 1.98 V at 27 C | CI | schematic |
| first_reading_time | at most 50 us | 24.8 us (tt), 29.5 (ss_cold), 22.5 (ff_hot) | CI | schematic |
| first_reading_error | within 1 C | 0.00 C at every corner: the first reading equals one taken 200 us later, count for count | CI | schematic |
| logic_bench | 0 failures | 0 (724 checks around the model) | CI | RTL and model |
| logic_reset | 0 unknown outputs | 0 | CI | RTL |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 15.84 ns setup, 0.17 ns hold, worst of ss at -40 and 100 C, 1.60 V and ff at -40 and 100 C, 1.95 V, with a 5 % derate | CI | routed layout of the logic |
| flow_violations | 0 | 0 routing DRC markers, 0 antenna violations | CI | routed layout of the logic |
| model_agreement | within 1 C | misses at ss_cold and -40 C: +4.97 C, where the chain reads -4.64 C; -0.21 to +0.12 C at the other eight points of tt, ss_cold and ff_hot at -40, 27 and 125 C | CI | model and schematic |

The reading bench takes one reading from enable at code 64, with the logic in d_cosim, at the kept setting of `benches/options.inc` (chgtol 1e-16, trtol 1), which agrees with a run at exactly 4 x tighter tolerances at tt, ss_cold and ff_hot (design notes). In CI on commit 9463823 it gave:

| Corner and temperature | Z | X | S | N | Timepoints |
|---|---|---|---|---|---|
| tt, -40 C | 4 | -270 | 949 | 4.389 | 64,354 |
| tt, 27 C | 4 | -102 | 1042 | 4.229 | 55,454 |
| tt, 125 C | 4 | 193 | 1072 | 4.086 | 56,827 |
| ss_cold, -40 C | 4 | -255 | 856 | 4.445 | 63,682 |
| ss_cold, 27 C | 4 | -101 | 1024 | 4.210 | 56,585 |
| ff_hot, 27 C | 4 | -91 | 930 | 4.209 | 52,944 |
| ff_hot, 125 C | 4 | 168 | 934 | 4.118 | 50,557 |

The temperature uses A = 710.930 C and B = -294.218 C from `benches/constants.json`, which `scripts/fit_constants.py` fitted from the three tt readings on commit 0bdd7f5. The chain has 509 MOSFETs with the bench's host buffers (ctoi 53, gro 119, front end 66). A reading at tt and 27 C cost 55,573 timepoints and 205 to 229 s of analysis in the CI run on commit f62d67c, within the 4 CPU-minutes that the plan budgets. In the CI run on commit 50ed38f the same readings took the same timepoints but 433 to 570 s, because this machine ran about twice as slow that day, and in the run on commit ab1cb9d 452 to 571 s (452 s at tt and 27 C), so the budget holds only on the first run.

Block figures that the rows depend on:

| Figure | Value | Bench, corner and commit |
|---|---|---|
| PTAT amplifier offset sigma | 0.71 mV over 8 mismatch samples (0.69 mV predicted from each device's share), against a 0.2 mV budget | amp_offset_tb, tt, 97cdf90 |
| a at codes 0, 64, 127 | 9.78, 10.48, 11.18 (X, tt, 27 C) | frontend_tb, CI |
| Trim DAC | 0.105 % of a a code, -6.7 to +6.6 %, smallest carry 0.26 steps (ss, 27 C) | frontend_tb, CI |
| Stage delay tau with a fixed 0.25 uA bias | 3.553 ns (tt), 4.490 (ss_cold), 3.556 (ff_hot) | time_tb, 0ef05f6 |
| Offset injection N = (Tcom + start delay) / tau | 4.223 (tt), 4.264 (ss_cold), 4.233 (ff_hot), 4.21 to 4.28 at the crossed corners | time_tb, 0ef05f6 |
| Worst count against window width | 0.89 LSB (tt), 0.94 (ss_cold), 0.80 (ff_hot), at most 0.97 at the crossed corners, with no runt of p0 in the fine sweeps | time_tb, 0ef05f6 |
| Ramp step at a comparator trip | -0.042 mV (tt), -0.043 (ss_cold), -0.034 (ff_hot), against 0.05 LSB | vtc_tb, 8d78c38 |

The block benches were also run at four crossed corners (`make crossed`); the table is in the design notes.

## Running it

You need the tools that CI installs or finds (`.ci/run`): ngspice with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Take one transistor reading at 27 C on the typical corner, which prints the counts and the temperature (about 56,000 timepoints, 3 to 8 minutes of one core depending on what else runs):

```
make reading-27
```

Run the project's tests and every sign-off configuration, as CI does:

```
make check
```

`make` alone builds the netlists of the leaf schematics, the logic for d_cosim and the logic mapped to sky130_fd_sc_hd for the power bench, all under `build/`. `python3 scripts/fit_constants.py` reruns the typical readings and writes `benches/constants.json`.

## Benches

| Bench | Kind | Prints | Run by |
|---|---|---|---|
| reading | deck, logic in d_cosim | error_c, resolution_c, counts, N, S crossing time | CI |
| supply | deck, readings at 1.62 and 1.98 V in one run | shift_c | CI |
| first | deck, first reading and a reading 200 us later | time_us, error_c | CI |
| loop | deck, PTAT loop gain | phase_margin_deg | CI |
| startup | deck, from enable | bias_us, ptat_us | CI |
| ramp_loop_tb | deck, loop gain of the ramp source's gain-boost amplifier at two ramp levels | phase_margin_deg | CI |
| frontend_tb | deck, front end at codes 0, each bit, 63 and 127 | a, trim DAC weights and carries | CI |
| logic | command, Icarus: reset bench, and the logic bench around the model | unknown_outputs, failures | CI |
| flow | command, the stock sky130hd flow and timing at four library corners | setup_slack_ns, hold_slack_ns, violations | CI |
| model | command: the logic around the real-number model in Icarus, then a transistor reading, both at code 64 | agreement_c | CI |
| wiring | command: reads the macro's netlist against the logic's ports | logic_inputs_unreached | CI |
| power | command with two decks: the chain in d_cosim, then the mapped logic on its recorded inputs | standby_na, energy_nj | `make power` |
| inaccuracy | command: a 27 C reading, the trim code from it, a reading at the row's temperature | error_c | `make inaccuracy` |
| steps | command: one reading for the LSB, then 44 readings in quarter-LSB steps across zero | reversals, missing_codes, code0_width_lsb | `make steps` |

Block benches are in `benches/blocks/`. Design notes are in `doc/design_notes.md`, and the design review table is in `doc/design_review.rst`.

## CI

`.ci/run` installs the Python requirements, checks the tools, creates the xschem folder in an empty HOME and runs `make check`: the build, the project's pytest, then `signoff run` on every configuration in `signoff/`. It passes on SIGNOFF OPEN and fails on SIGNOFF FAIL. On a clean clone of commit ab1cb9d, with an empty HOME and nothing else running, `.ci/run` passed the project's 162 tests, ended SIGNOFF OPEN with 17 of 24 spec items met, and caught all three planted faults; `make check` took 1,978 s (33 minutes) on 8 cores. The run on commit 9463823 gave the same figures in 2,914 s while four hand-run simulations shared the machine, and the run on commit f62d67c took 798 s (13 minutes) with the same timepoints at about twice the speed. The run on commit 74c9f43 ended SIGNOFF FAIL, because the planted fault small_compensation still patched the amplifier's old capacitor; the patch now follows it.

CI holds the reading, supply and first benches, the model agreement bench, the block benches that rows use, the logic, flow and wiring commands and the planted faults. The power, inaccuracy and steps benches are in `benches/chain.toml` and run with `make power`, `make inaccuracy` and `make steps` (`CORNER=ss_cold` picks a corner); their rows stay on the pending list with the figures of their last runs.
