# begonia-therm datasheet

begonia-therm is a duty-cycled temperature sensor macro for SKY130. Each rising edge of en wakes it, takes one reading in 22.5 to 29.5 us (first bench in CI on commit 9463823) and leaves the result on its pins until en falls. The die temperature is computed by the host from two signed counts. The sensor runs from a single 1.62 to 1.98 V supply and a 4 MHz clock from the host, and it is trimmed once, at 27 C.

## Reading the temperature

A reading holds three counts of one time path, each in stage delays of the ring oscillator:

| Count | Meaning |
|---|---|
| Z | the constant time offset alone, about 4 |
| X | signed, a dVBE against VBE, with Z removed |
| S | VBE + a dVBE, with Z removed, about 1,000 at 27 C |

Form

    mu = (S + X) / (2 S)
    T  = A mu + B,   A = 710.930 C,  B = -294.218 C

A and B come from `benches/constants.json`, which `scripts/fit_constants.py` fitted from typical transistor readings at -40, 27 and 125 C on commit 0bdd7f5. The ratio cancels the ramp's capacitor and current, the ring's stage delay and Tcom, so the counts may drift with process and supply while mu does not. One code of X is A / (2 S), 0.34 to 0.38 C at 27 C (reading bench in CI on commit 9463823).

## Operation

1. Hold en low until vdd is within 1.62 to 1.98 V. While en is low every analog block is powered down and the logic is held in reset.
2. Run clk at 4 MHz and raise en. The logic waits 48 clk cycles (12 us) for the reference and the PTAT loop, then converts Z, X and S.
3. done is high for one clk cycle when the reading is complete. x[12:0], s[11:0] and z[11:0] then hold the counts until en falls or another reading ends. timed_out flags a conversion that ran 80 clk cycles past ramp release.
4. A pulse on start while en is high takes another reading without the wake-up wait.

## Trim

Trim at 27 C. Hold the part at a known temperature, write expected[15:0] = round(mu x 2^16) with mu = (T - B) / A (`python3 scripts/trim_procedure.py --temp 27` prints it), raise cal and wait for cal_done. The search starts at code 64, decides each bit from four readings, and leaves the code on trim[6:0], where it stays until en falls. Store the code and drive it onto trim_in from then on. Each code raises a by about 0.105 %, about 0.3 C at 27 C, over -6.7 to +6.6 % in all, and the DAC is monotonic at 27 C at every corner (frontend_tb in CI on commit 9463823, figure below).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 4 MHz; may run while en is low |
| en | input | rising edge: wake and read; low: power down |
| start | input | pulse: another reading |
| trim_in[6:0] | input | trim code from the host |
| cal, expected[15:0] | input | start the trim search against mu x 2^16 |
| x[12:0], s[11:0], z[11:0] | output | counts of the last reading |
| done, timed_out | output | end of a reading, conversion time-out |
| trim[6:0], cal_done | output | code in use, end of a search |

## Characteristics

The figures below are from transistor-level simulation of the schematics with estimated wire loads. None comes from an extracted layout, because the front end is not drawn yet. Each names its run; the project's README gives every row of the specification.

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Reading error, untrimmed | tt, code 64, -40, 27, 125 C | +0.11, -0.55, +0.24 C | within 2 C | CI, commit 9463823 |
| Reading error, untrimmed | ss_cold at -40 C, ff_hot at 125 C | -4.64, +0.19 C | within 10 C | CI, commit 9463823 |
| Error after the 27 C trim | -40 and 125 C, tt / ss_cold / ff_hot | +1.07 and +0.52 / -2.62 and +0.45 / +0.72 and -0.13 C | within 3 C | inaccuracy bench, commit 97cdf90 (tt) and aa55a01 (ss_cold, ff_hot, earlier amplifier) |
| Error after the 27 C trim, mismatch | -40 and 125 C, tt, 8 samples | +0.41 to +2.21 C and -0.98 to +2.03 C | within 3 C | inaccuracy bench, commit 97cdf90 |
| Resolution | one code of X at 27 C, tt / ss_cold / ff_hot | 0.341 / 0.347 / 0.382 C | at most 0.5 C | CI, commit 9463823 |
| Supply shift | 1.62 to 1.98 V at 27 C | +0.53 / +0.33 / +0.19 C | within 1 C | CI, commit 9463823 |
| First reading | after en rises | 24.8 / 29.5 / 22.5 us, equal to a settled reading | at most 50 us | CI, commit 9463823 |
| Input steps across zero | quarter-LSB steps over +-5.5 LSB, tt / ss_cold / ff_hot | no reversal, no missing code, code 0 1.00 / 0.50 / 1.50 LSB wide | monotone, none missing | steps bench, commits fe221d2 (tt) and b9bc545 |
| Energy a reading, analog supply | tt, 27 C, 1.8 V | 0.751 nJ before the amplifier drew 1.2 uA more (2.90 against 1.69 uA in amp_offset_tb at tt, commit 97cdf90, about 0.05 nJ more over the 25 us from enable to done); the logic's share is not measured on this circuit | at most 2 nJ in all | power bench's chain deck, commit b9bc545 |
| Powered-down current, analog supply | tt, 27 C, clk running | 3.86 nA; the logic's leakage is not measured | at most 50 nA in all | power bench's chain deck, commit b9bc545 |

All eight mismatch samples at tt read within 2.3 C after the trim, and their errors at -40 C are all positive, +0.41 to +2.21 C (inaccuracy bench, commit 97cdf90). The PTAT amplifier's offset still has a sigma of 0.71 mV (amp_offset_tb, commit 97cdf90) against the 0.2 mV that the error budget allows.

## Curves

![Untrimmed reading error against temperature](plots/reading_error.png)

The reading error at code 64, before the trim, at tt over the range and at the slow and fast corners at their own temperatures.

![Trim DAC at 27 C](plots/trim_dac.png)

a against the trim code at 27 C, built from the weights of the single bits, which add.

![Logic after routing](plots/logic_layout.png)

The plots are made by `scripts/plot_datasheet.py`, and each title names the run behind it.
