Design review
=============

The plan was reviewed before design work by reading and hand calculation, by
reviewers who had no part in it and saw only the requirements and the plan.
Each finding below was checked against the plan, the kit's models and the
Liberty files, and the plan was changed where a fix was needed. A later
reading of the plan and the specification added two cases (C1 and C2), the
change to a phase-reading TDC had a review of its own (D1 to D4), and a
reading of the circuit itself added P1. After the phase-reading chain, one
more reviewer with no part in the change broke the leaner time path five ways
(E1 to E5), and measurements of the front end added M1 and M2. Reading the
rebuilt offset injection, the new trim DAC and the solver comparison against
their own runs added F1 to F4, and reading the macro's wiring against the
logic's ports added G1. No limit of the specification was eased for any
of them.

The last column says which bench or run covers each finding, and whether that
coverage exists today. A bench named there that is still on the pending list
(``signoff/pending``) does not yet cover the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the reference falls to 0.56 to 0.70 of nominal and the MIM
       capacitor rises 11.5 %, so the ramp slope drops to 0.10 to 0.13 V/us and
       the S crossing near 1.41 V comes 11 to 14 us after release, beyond a
       12 us time-out.
     - high
     - Nominal slope 0.3 V/us, at least 0.15 V/us at ss_cold; time-out of 80
       clk cycles (20 us) counted from ramp release, flagged on the
       ``timed_out`` output.
     - Reading bench at ss_cold prints ``s_cross_us``; a timed-out reading
       fails the post script. The S crossing comes 6.34 us after release at
       ss_cold and -40 C in CI, within the 20 us time-out.
   * - R2
     - The ramp was sized to 1.45 V while the highest crossing reached
       1.52 V, and its source needed 20 mV of saturation voltage at 1.62 V. A
       sagging source stretches S alone, about 0.5 C for each 1 % of sag at
       125 C.
     - medium
     - V_s cut to 0.06 V, ramp sized to the highest crossing (T at code 127
       and 125 C plus V_s, about 1.43 V) with the source 0.1 V above
       saturation at 1.62 V, trim range cut to +-6 %. The source is a
       self-cascoded lvt pair.
     - ``vtc_tb`` prints the slope ratio near the top (0.980 to 0.988 over
       corners); inaccuracy at 125 C. Partly covered: V_s is 69 to 90 mV, so
       the top crossing is about 1.47 V (design notes).
   * - R3
     - With the ring restarting at one phase, code 0 of X is 2(1 - r) LSB
       wide, r being the fraction of (Tcom + restart phase)/T. With Tcom at
       4 periods and delays drifting against the ring, code 0 shrinks to
       0.5 LSB and one-LSB steps read -1 then +1.
     - high
     - Td1 and Td2 built from replicas of the ring's stages on its bias; time
       comparator offset under 1/4 LSB; steps bench sweeps in quarter-LSB
       steps with the LSB measured in the same run.
     - Steps bench (reversals, missing codes, ``code0_width_lsb``) at every
       corner. The bench is outside CI and cannot run as written, because
       its second transient reloads the logic's d_cosim instance (pending).
       ``time_tb`` prints N (4.19 to 4.27 over corners on commit 73f9eab, 2.48 to 2.67
       on commit 81ea558).
   * - R4
     - About 1 fC of Miller charge from a comparator trip moves the 1.6 pF
       ramp by about 0.3 mV (0.4 LSB) and always delays the second crossing,
       so X jumps at zero.
     - medium
     - Cascoded first stage in ``vtc_comp``, kick under 0.05 LSB.
     - ``vtc_tb`` prints ``kick_mv`` (0.001 to 0.011 mV at the 0.61 V trip).
       Covered at block level; the steps bench runs outside CI (pending).
   * - R5
     - The error budget after trim summed to 3.14 C: a common VTC offset is
       only partly absorbed by a gain trim, and 0.9 mV of amplifier offset
       leaves about 0.75 C.
     - medium
     - Budget split into a corner column and a mismatch column; amplifier
       offset sigma at most 0.2 mV; VTC offset sigma at most 1 mV.
     - Inaccuracy and inaccuracy_mismatch rows (outside CI, pending);
       ``amp_offset_tb`` with mismatch samples. The first amplifier misses
       its offset budget (design notes).
   * - R6
     - A 12-bit synchronous counter on the ring costs about 1 nJ, a ring of
       kit inverters loaded to 4 ns about 1.7 nJ, and 8 MHz logic about
       0.37 nJ, beyond 2 nJ in total.
     - high
     - Two-bit ripple prescaler and a ten-bit counter on ring_clk / 4;
       current-starved ring with about 5 fF nodes; clk at 4 MHz. The
       phase-reading TDC (D1 to D4) replaces the prescaler with a ripple
       period counter on one tap and runs about ten times fewer periods.
     - Energy row of the power bench, with the logic as mapped kit cells.
       The bench is built but runs outside CI (pending). ``time_tb`` gives
       about 0.056 nJ for the ring and its taps over 120 periods on the
       first cut (commit bce7506).
   * - R7
     - A 12-bit synchronous counter closes at 2.62 ns with derate at
       ss_n40C_1v60, against 2.45 ns.
     - high
     - The prescaler of R6: the synchronous part runs at four ring periods.
     - Flow rows. Not built yet (pending ``flow``).
   * - R8
     - One flop clocked at 8 MHz draws about 180 nA, against 50 nA for the
       macro.
     - high
     - clk gated by en with a plain AND before any flop, logic in reset while
       en is low, trim code a static host input.
     - Standby row of the power bench, with clk running. The bench is built
       but runs outside CI (pending).
   * - R9
     - A ring stopped at a random phase can hand the counter a runt edge and
       corrupt the count by up to 2,048.
     - medium
     - Count enable registered on ring_clk, ring stopped only by that
       registered enable after a full-swing edge, regenerative output buffer.
       With the phase-reading TDC the ring freezes on keepers instead, a
       node held mid-swing settles to the side its Schmitt tap chose, and
       the period counter is clocked by that same tap.
     - ``time_tb`` counts against window width at tt, ss_cold and ff_hot,
       including a window that closes on a p0 edge.
   * - R10
     - About 150 readings of 90 s each were counted, about 32 min on 8 cores.
     - medium
     - Runs recounted per row, mismatch samples at the typical corner only,
       planted faults aimed at the short benches.
     - CI wall time, recorded in the README. Still open: a transistor
       reading takes 13 to 22 CPU-minutes at the kept setting, not 4 (D3), so
       CI holds the reading, supply and first benches with the block
       benches and takes 63 minutes, and the steps, inaccuracy and power
       benches are make targets in ``benches/chain.toml`` (pending).
   * - R11
     - Checked and sound: the extra VT ln(1 + I_D/I_V) in S scales mu by a
       constant, and the X and S pairs are centred within 11 to 19 mV.
     - none
     - None needed.
     - reading_typical.
   * - C1
     - With N = (Tcom + restart phase)/T, code 0 is 2(5 - N) LSB wide. At
       N = 4.5 it is exactly 1 LSB, and a 2.2 % rise of N leaves 0.8 LSB, a
       gap that a quarter-LSB grid can miss.
     - high
     - N aimed at 4.25 (code 0 1.5 LSB wide, tolerant to about +-6 %). The
       steps bench prints the measured width of code 0.
     - ``time_tb`` prints ``n_offset``: 4.249, 4.269 and 4.256 at tt, ss_cold
       and ff_hot and 4.20 to 4.28 at the crossed corners on commit 9bbbdee,
       after ctoi was rebuilt for the slower ring; the reading bench reads
       Z = 4 at every corner. The steps bench prints ``code0_width_lsb``; it
       runs outside CI. A mismatch run of the steps bench is not built yet
       (pending).
   * - C2
     - After a search the trim port could return to the host's code, so a
       tester that reads ``trim`` after ``cal_done`` stores the old code.
     - high
     - After a search, ``trim`` holds the result and readings use it until en
       falls or another search starts; ``cal_done`` is a level that stays
       high for that time.
     - Not built yet: the trim search is pending, and this rule is in its
       pending row.
   * - D1
     - With phase readout, a sequencer that resets the ring for the whole
       read cycle and captures the count at its end overwrites the frozen
       state: an S conversion of 1,037 transitions frozen in state 7 after
       104 rises of p0 reads 1,040, and nine codes in ten go missing.
     - high
     - The count and the taps are captured at the clk edge at which the
       synchronized outputs of both comparators first read high, and the
       ring is reset only from the next cycle on.
     - ``tests/count_decode_tb.sv`` (through ``pytest``) checks every count
       from 0 to 2,000 and the order of capture and reset on the RTL and on
       the mapped cells. The reading bench runs in CI, and the steps bench
       outside it.
   * - D2
     - A floating ring node leaks 1 to 2 nA at ff_hot, 0.25 to 0.45 V/us on
       5 fF. Between the reset and the window, and between the window and
       the read, N drifts from 4.25 to 4.75 to 5.6 and code 0 of X vanishes.
     - high
     - A weak keeper on each ring node, driven from its own tap and enabled
       only while the ring is gated, holds the reset state before the window
       and the frozen state after it; the offset-injection replicas carry the
       same off-state load.
     - ``time_tb`` at ff_hot holds the ring 2.5 us before and after a window
       and reads it within one LSB; missing_codes at ff_hot runs outside CI.
   * - D3
     - About 9,200 clk timepoints of a reading are untouched by the TDC
       change and the ring's 151 periods add about 10,600, so a reading costs
       5.9 to 8.6 CPU-minutes, and bridged taps would multiply the ring's
       timepoints.
     - high
     - No ring edge crosses a bridge: a kit-cell ripple counter on p0 and
       tap gates that open only after the window. Benches stop one clk cycle
       after done with cheap real clk edges. Reading budget 4 CPU-minutes,
       CI 60 minutes on 8 cores.
     - ``rusage all`` in the reading bench's log; CI wall time in the
       README. With ctoi at 51 MOSFETs (commit 9bbbdee) a reading at tt and
       27 C takes 55,876 timepoints and 182 to 260 s of analysis at the kept
       setting, with 5 to 9 other runs sharing 8 cores; the chain has 507
       MOSFETs with the bench's host buffers (design notes, README).
   * - D4
     - Counts cannot validate a solver setting: Z = floor(N), and X and S
       move by at most one count for any error of N in [-0.25, 0.75), so a
       setting that shifts N by +0.5 passes a count comparison and leaves
       code 0 half an LSB wide.
     - medium
     - N, from the Z window and the mean stage delay, must agree within 0.05
       with a run at 4 x tighter charge and truncation tolerances, at tt,
       ss_cold and ff_hot.
     - The reading bench prints ``n_offset`` and ``tau_ns``. The kept
       setting (chgtol 1e-16, trtol 1) agrees with a run at exactly 4 x
       tighter tolerances (chgtol 2.5e-17, trtol 0.25) at tt and 27 C,
       ss_cold and -40 C and ff_hot and 125 C on commit c3d2c4a: N within
       0.003, the reading within 0.011 C. xtrtol 4 and 5 fail their own
       comparisons (design notes).
   * - P1
     - ctoi has no pd input: after a supply ramp its unbiased stages float
       near mid-supply and the gates after them draw microamperes.
     - high
     - A pd input that parks each line at a rail, in the states that the
       idle line holds.
     - Built on commit 9bbbdee: a deck of bias, ctoi and gro after a supply
       ramp with pd high reads 0.30 nA in ctoi at tt and 27 C (design notes).
       The power bench, which judges the standby row, runs outside CI.

   * - E1
     - A counter behind a bridge with a band between its thresholds sees 0 to
       x and x to 1 as two rising edges, so every p0 rise counts twice: Z
       reads 14, X -200 and S 2,000 at tt, mu is unchanged, and resolution
       reads 0.18 C for the wrong reason.
     - high
     - p0 passes the logic's single-threshold bridge, and the reading bench
       fails when the reported Z differs from floor(N) measured from the
       waveforms.
     - Reading bench at every corner, in CI.
   * - E2
     - A held tap restarts from its held value when the window closes, so a
       node inside its hysteresis band reads early or late: at tt with a 0.4 V
       band crossed in 0.44 tau, codes of 0.56 and 1.44 LSB at X = 1 to 5;
       keepers driven by stale taps can flip nodes and lose up to 7 LSB.
     - medium
     - Keepers of stages 2 to 5 enabled only after their taps resolve, the
       band crossed in at most 0.25 tau, code widths from a sweep in
       ``time_tb``, codes of 0.5 to 1.5 LSB in the budget.
     - ``time_tb`` code widths (0.68 to 1.38 LSB at the locked corners on
       commit 9bbbdee); steps rows outside CI.
   * - E3
     - The power bench with about 400 kit cells of logic beside the chain has
       about 27,000 equations and needs a tolerance at which kit flops hold,
       so one run takes over an hour.
     - high
     - One command with two decks: the chain with the logic in d_cosim for
       the analog charge, and the kit-cell logic alone on that run's
       recorded logic inputs.
     - Power bench, outside CI.
   * - E4
     - The estimate of a reading's cost assumed a long step, while the one
       looser setting on record capped it at 1 ns, which alone forces about
       24,000 to 30,000 timepoints.
     - medium
     - The cap and the setting are chosen by the comparison; the first bench
       waits with clk stopped; the CI budget is rebuilt from measured
       figures.
     - Design notes comparison; the kept setting has no cap and a reading at
       tt takes 55,876 timepoints on commit c3d2c4a.
   * - E5
     - A 0.1 C test on rounded readings is finer than one code of X, so it
       mostly reports where X sits within its code.
     - medium
     - Unrounded X and S from .meas of each window in mean stage delays, with
       Z equal, N within 0.05, A times the difference of mu within 0.1 C,
       resolution within 1 % and rounded readings within one code.
     - Design notes comparison at tt, ss_cold and ff_hot on commit c3d2c4a.
   * - M1
     - The PTAT loop's input offset (sigma 2.1 to 2.3 mV, almost constant) is
       a gain error only at 27 C, so after the trim the front end alone is
       off by up to about 2 C at -40 and 125 C.
     - high
     - The offset must reach the budget's 0.2 mV sigma, or be removed by
       chopping or auto-zero of the PTAT amplifier.
     - ``amp_offset_tb``: 0.71 mV sigma over 8 samples after the loads went
       to regular Vt at four times the tail current (2.31 mV before); the
       pair's 0.37 mV remains, so not mended (pending).
   * - M2
     - The DAC's bits were sized by W/L at several lengths, not built from
       one unit, so their weights did not follow the code (code 63 above code
       64 by 9.9 steps at tt).
     - low
     - Bits 3 to 6 from 1 to 8 units of one geometry, bits 0 to 2 from short
       narrow stacks (F1).
     - ``frontend_tb`` weights and carries, own row trim_dac_monotonic at
       27 C at every corner, in CI.
   * - F1
     - Stacks of eight unit sources for the low DAC bits carry about 3.8 nA,
       so their internal nodes charge for tens of us: bit 0 read 0.11 to 1.39
       steps in the 20 us bench, longer than the 12 us wake, and the
       unsettled stack moved the loop error by 20 uV.
     - medium
     - Bits 2 to 0 as one, two and four narrow 20 um devices in series, which
       settle in a few us.
     - ``frontend_tb`` at 27 C: smallest carry 0.86, 0.23 and 0.91 steps at
       tt, ss and ff on commit 2fea436.
   * - F2
     - The DAC's units and the loop mirror have different geometries, so the
       DAC's share of I_D drifts with temperature: the trim range is +-6.7 %
       at 27 C and about +-5.1 % at ff and 125 C. A trimmed code away from 64
       moves a by about 0.2 % for 10 codes between 27 C and either end.
     - medium
     - Not mended: a DAC in the mirror's own geometry, or one that divides a
       mirror unit, would track.
     - ``frontend_tb`` trim range at each corner's temperature; the
       inaccuracy bench outside CI.
   * - F3
     - A window that closes while n1 is falling lets the stage 1 keeper drive
       n1 back, and p0 gives a runt that crosses vdd/2 twice: at ss, 1.62 V,
       -40 C with the passives low a window of 5 read 15.
     - high
     - Stage 1's keeper a clocked inverter from the Schmitt output, so p0
       carries no keeper charge; held taps set by one clocked device.
     - ``time_tb`` fine sweeps at the seven corners on commit 0ef05f6: no
       runt, p0 at least 0.43 V from vdd/2 after a close; outside CI.
   * - F4
     - The tight reference of the solver comparison set xtrtol 0.25, which
       ngspice reads as 0, so the comparison was 4 x tighter in chgtol only.
     - medium
     - trtol below 1 set with ``.option trtol``; the comparison redone at tt,
       ss_cold and ff_hot.
     - Design notes comparison on commit c3d2c4a.
   * - G1
     - The macro tied expected[15:0] to vss, so cal searched against mu = 0
       and ended at code 0.
     - high
     - expected[15:0] brought out as macro ports.
     - Own row macro_logic_inputs, in CI.
