# Design notes

Each entry is a design failure met on the way, with its cause and the fix. The figures come from the block benches named in each entry, run on schematics at the corner given.

## Reference and PTAT loop

**Mirror currents ringing in transient.** With ngspice's default trapezoidal integration, the mirror currents in the bias bench drifted by about 3 % and rang while every node voltage stayed still, so the 1 % settling time read 12 us. Every bench sets `.option method=gear`, and the currents are clean.

**Bias headroom at 1.62 V and -40 C.** A regular pfet_01v8 at W/L = 0.5 and 0.25 uA needs about 1.1 V of VSG at tt, which leaves no room for the NMOS VGS at the low supply and cold. The bias mirror, the amplifier's bias and load devices and the bench's load diodes are lvt. The bias resistor went from 6 to 7 units to bring the output current back to 0.256 uA.

**Start-up with no static current.** The beta multiplier's start-up is one-shot: a node is precharged high while pd is high, pulls the PMOS gate down at enable, and is cleared by the core's own NMOS gate. It draws nothing once running (0.6 nA standby at tt in `bias_tb`). Because the kick node is precharged only while pd is high, the reference starts only when pd falls with the supply already up. In the macro pd is low only while en and the wake synchronizer are both high, so hold en low until vdd is within 1.62 to 1.98 V, and take it low again after vdd has fallen below 1.62 V, because the reference starts only when en rises with the supply up.

**DAC bits too strong.** Bits scaled by W/L alone spanned +-12 % instead of +-6 %, because narrow devices carry more current per square. The low bits were lengthened, and bits 0 and 1 are series stacks of 13.2 um devices, since L = 24 um is past the longest pfet model bin ("could not find a valid modelname").

**Trim DAC not monotonic.** The bit weights did not follow W/L. A copy of `frontend_tb` at tt with codes 0, each bit alone, 31, 63, 95 and 96 in X mode (commit 81ea558) moves a from code 0 by 1.7, 3.4, 7.0, 13.3, 22.0, 21.0 and 58.6 mean code steps for bits 0 to 6 (a mean step is 0.00956, from a = 9.929 at code 0 to 11.144 at code 127), against 1 to 64. Bit 5 (W = 1.12 um) weighs about as much as bit 4 (W = 0.56 um) at the same L = 4.4 um, and bits 0 to 3 are narrow long devices or stacks, whose current per square differs from that of the wider bits. So code 63 gives a 9.9 mean steps above code 64, and codes 31 and 95 give a 26.4 steps above codes 32 and 96. The weights add (code 63 reads as the sum of bits 0 to 5 within 0.01 mean steps), and every bit weighs at most the bits below it together plus bit 0 (bit 2 exceeds that by 0.12 mean steps), so a search that sets the bits one at a time from code 64 and compares readings lands within about two mean steps of any target. A code interpolated from one reading at code 64 can land tens of mean steps away, several degrees. `frontend_tb` now sweeps every bit alone and code 63, with reltol 1e-5, and prints each bit's weight in mean steps and the smallest rise at a carry (`dac_carry_min_steps`), which the own row trim_dac_monotonic holds above zero at 27 C at every corner. On the old DAC it read -26.4 steps at tt, -45.7 at ss and -12.0 at ff at their own temperatures (commit 00569b6 schematics). Bits 3 to 6 are now 1, 2, 4 and 8 units of one geometry (W = 2.4 um, L = 11 um), so their ratios are exact. Eight-unit stacks of that geometry for the low bits read bit 0 at 0.11 to 1.39 steps, because each internal node of a stack of nA sources charges for tens of us, longer than the 20 us bench or the 12 us wake, and the unsettled stack pulled pg and moved the loop error by 20 uV. Single devices of W = 0.42 to 1.2 um at L = 12 read 5.1 to 6.3 steps for weights of 1 to 4, because narrow devices run strong, and the model has no bin past L = 20 um. Bits 2 to 0 are therefore narrow 20 um devices, one, two and four in series (short stacks of small gates settle in a few us). At 27 C the weights are 0.99, 2.01, 4.10, 8.00, 15.99, 31.98 and 63.94 steps at tt, the smallest carry 0.86, 0.23 and 0.91 steps at tt, ss and ff, the step 0.105 % of a and the range -6.7 to +6.6 % (frontend_tb on the schematics of commit 2fea436). The fixed part went from 2 x 36.9 to 2 x 36.36 um, so a at code 64 stays at 10.49 in X at tt (10.4892 before, 10.4915 now) and 10.35 in S. The larger DAC adds about 400 um2 of gate to pg, which slowed the PTAT start-up at ss_cold from 4.29 to 7.06 us (limit 10 us) and brought the phase margin to 52.5 to 54.3 deg (`startup`, `loop`, commit 2fea436).

**Trim DAC against temperature (open).** The DAC's units run in moderate inversion at L = 11 and 20 um against the W = 40, L = 2 mirror, so its share of I_D does not track the mirror over temperature: the trim range is +-6.7 % at 27 C, -7.6 to +8.5 % at ss and -40 C and about +-5.1 % at ff and 125 C (frontend_tb on the schematics of commit 2fea436), and the old DAC moved the same way (-4.0 to +3.6 % at ff and 125 C). At code 64 the drift is part of the reading that A and B were fitted to, but a trimmed code c moves a by about (c - 64) x 0.1 % x 20 % between 27 C and either end, about 0.2 % for 10 codes, which reaches the inaccuracy rows. At -40 C the narrow low bits also run strong enough that the DAC is not monotonic there (-6.9 steps), which does not affect a trim made at 27 C. A DAC of units in the mirror's own geometry, or one that divides a mirror unit, would track.

**R2 switch to E.** The switch is an nfet and pfet pair of regular devices, not lvt, so that its off-leakage does not pull current out of E at 125 C. It measures 148 ohm in S mode and 225 ohm for the ground switch in X mode at tt, against 400 ohm allowed.

**Slow PTAT loop start-up.** The loop first took 16 us to settle. The compensation capacitor on the first-stage output slewed on a 0.25 uA tail, and about 1.5 pF of front-end gates on pg slewed on 0.375 uA. Pulling the first stage to ground overshot, presetting it through a switch only moved the slew, and an NMOS switch gated by the start-up node stayed off through body effect. A 2 uA sink that pulls the first stage onto a switched lvt clamp at the load's current density, and a 1 uA sink on pg, both released once sense_a rises, brought the settling to 7.7 us at tt (`startup`).

**PTAT start-up at ss_cold.** The first loop settled to 1 % in 10.64 us at ss_cold, against 10 us (`startup`). Doubling the sink that pulls pg at start-up (M34, W = 32 um) gave 10.41 us at ss_cold but slowed tt from 7.67 to 7.94 us, and doubling the sink that pulls the first stage onto its clamp (M35, W = 64 um) gave 12.86 us. Neither was kept. Three causes were then found and removed.

- The kick was released by an NMOS on sense_a, whose trip at ss_cold (about 0.87 V) lay above the settled VBE (0.81 V). sense_a also lagged pg, so pg overshot to about 20 times the loop current and the loop spent about 5 us slewing back. A small replica of the pg diode (W/L 1 against 7.5), compared with ib/4, now releases the kick at 45 to 60 % of the final current at every corner, and a latch holds the release until pd.
- The L = 4 sinks put about 190 um2 of gate on nbias, which 0.25 uA took about 1.2 us to charge at ss_cold. At W = 16 um and L = 2 they carry about 6.5 ib and act about 0.3 us after enable.
- The L = 8 input pair pushed channel charge onto d1 as the sense nodes rose, holding it above vdd for about 2 us with the mirror off, and its gate charge cost 16 deg at the crossover. L = 2 removes both. The pair's own share of the offset rises from about 0.19 to about 0.38 mV by area.

With the mirror into the pg diode at L = 2 and the compensation capacitor cut from 30 x 30 to 22 x 22 um, the loop settles in 3.01 us at tt, 4.28 us at ss_cold and 2.08 us at ff_hot, with 61.2, 61.6 and 62.6 deg of phase margin (`startup` and `loop`, each at its corner, commit afa8753). Without the latch, the loop bench's operating point at ss_cold settled with the kick half on and o1 clamped. With the kick held low in pd, the latch and the kick rose together at enable, so the kick is now held high through pd. The kick switches sit below the sinks, because above them the sink drains charged through the switches in pd and added 1.5 nA to standby.

**Amplifier offset against loop stability.** The first amplifier has an offset sigma of 2.39 mV over 30 mismatch samples at tt (`amp_offset_tb`), against 0.2 mV. The input pair is not the problem (1600 um2 a side gives about 0.12 mV); the lvt load mirror is, because the kit's lvt PMOS has the largest threshold mismatch and the load must be lvt for headroom at 1.62 V and -40 C. Three larger-load designs were tried. A W = 2 um, L = 20 um mirror gave 0.565 mV but put the mirror pole near the 140 kHz crossover (28 deg, 26.5 us start-up). Doubling the tail current and the compensation capacitor gave 0.428 mV and 50 deg but a 12.4 us start-up. A smaller capacitor moved the crossover back onto the mirror pole (29.6 deg, 19 us). The amplifier keeps its first-cut load mirror. A folded first stage that keeps the large matched devices on static bias nodes is the next design to try. Note that the load's share of the offset is PTAT and behaves as a gain error that the 27 C trim removes, so the pair's share is what the budget must hold.

**Systematic offset at ff_hot.** The first amplifier showed -3.2 mV of offset at ff_hot (`amp_offset_tb` without mismatch), first put down to its 28 dB of loop gain. The cause was leakage into o1 from the minimum-length switch between the start-up clamp and o1: removing the switch alone gave -0.6 mV. Stronger or lvt switches leaked -5.5 to -6.7 mV. The clamp diode's source is now switched from vdd, which gives the switch the whole supply as VSG, with L = 1. The offset at ff_hot is now -0.90 mV at 0.6 V and -0.99 mV at 0.42 V of common mode, and the sigma over 30 mismatch samples at tt is 2.31 mV (`amp_offset_tb`), against 2.39 mV before (commit afa8753).

**Amplifier loads at regular Vt.** The offset was taken apart device by device: a 1 mV step in series with one gate of `amp_offset_tb` at tt, without mismatch, gives that device's share, which the kit's threshold mismatch coefficient (3.36 mV um for nfet_01v8, 5.86 for pfet_01v8 and 10.89 for pfet_01v8_lvt, over the square root of W L) turns into a sigma. On the schematics of commit a100088 this predicts 2.66 mV, of which 2.62 mV comes from the four lvt loads (1.31 mV each) and 0.37 mV from the pair. A load's share is 0.227, 0.240 and 0.244 of its threshold step at -40, 27 and 125 C, so it is nearly constant, not PTAT, and the 27 C trim does not remove it (the note above assumed the opposite). The loads are now regular-Vt devices of W 2 um and L 8 um, two a side, and the tail carries 1 uA instead of 0.25 uA, because the pair's gm in weak inversion grows with the current and the loads' only with its root. The second stage keeps the loads' current density (0.5 uA), M22 becomes a x1.5 mirror, so pg still carries 0.75 uA, C1 goes from 22 to 44 um a side (about 4 pF) for the fourfold gm, and the o1 kick (M35) grows four times with it. The prediction is now 0.69 mV at tt (0.66 and 0.73 mV at -40 and 125 C), of which 0.57 mV from the loads and 0.37 mV from the pair, and 8 mismatch samples read 0.71 mV sigma. On the way, C1 at 31 um a side gave 42 deg of phase margin, and the fourfold kick with the old lvt clamp left o1 0.4 V above its operating point, so the PTAT start-up took 11.1 us at ss_cold. The clamp is now of the loads' Vt, and its vdd switch four times wider. `loop` reads 58.0, 59.1 and 58.9 deg at tt, ss_cold and ff_hot, and 55.1 to 62.1 deg at the crossed corners; `startup` reads 5.20, 7.70 and 3.62 us, and at most 7.67 us at the crossed corners. The systematic offset is +0.07, +0.06 and -0.57 mV at tt, ss_cold and ff_hot, and +0.43 mV at ss_cold and ss_rc_low with the input at 0.85 V, where d1 sits at 0.37 V, 0.44 V under the pair's gates. The amplifier draws 2.9 uA against 1.7 uA (commit 97cdf90 for all of these). The pair's own 0.37 mV still exceeds the budget's 0.2 mV, which would need about 3.4 times its area, so the budget stays open (design review M1).

**R2 switch to E at 1.62 V and -40 C.** At ss with 1.62 V and -40 C, the S-mode switch between R2 and E measured 38 kohm against 400 ohm (`frontend_tb` at ss_cold, and at the crossed corner ss_rc_low), and a in S read 12.8 instead of 10.4 at code 64. E sits at 0.84 V there, which leaves both devices of the regular pair nearly off. The PMOS is now a low-Vt device of W = 160 um and L = 0.35 um with its body on vdd, which measures 273 ohm at ss_cold and 87 ohm at tt. Its larger drain raised the early standby figure of `startup` by about 2 nA, which is its settling transient: with enable moved to 8 us, the settled current was 2.49 against 2.35 nA at tt.

**Loop bench hiding the pg pole.** The inductor that breaks the loop also hid the front end's gate capacitance from the amplifier. `loop.sp` hangs a second front end on the amplifier side so that the pg pole is seen, and a `.nodeset` keeps the operating point off the zero-current state.

## Ramp and comparators

**Ramp sag at 1.62 V and 125 C.** At ff with 1.62 V and 125 C, the ramp's top slope ratio was 0.894 against 0.984 at ff_hot (`vtc_tb`). Near the top, the wide upper device of each self-cascoded unit (W = 80 um, L = 2 um) left saturation, and its channel charge coupled the ramp onto ib and cut every unit's current. The upper devices are now W = 10 um and L = 0.5 um, which gives 0.962 there and 0.990 at tt. C_R grew from 24.2 to 24.6 um a side to keep 0.361 V/us at tt, because the smaller drains took about 3 % of capacitance off the ramp node.

**Ramp headroom at 125 C.** The self-cascoded source left the ramp's top slope ratio at 0.962 at ff, 1.62 V and 125 C (`make crossed`, commit 471e40a), because its lower devices took 0.21 to 0.26 V and the upper ones left saturation near 1.3 V. A wide-swing cascode biased through a resistor held the DC current, but read 0.911 to 0.966 in a transient, because the cascode's gate charge reached ib through the resistor. The source is now a gain-boosted cascode: a small NMOS amplifier holds the output units' drain at the reference unit's drain, 0.12 V below vdd, by driving the output cascode, and its tail shares the ib sink with the reference branch, so it adds no current. The first sizing had about 20 dB of gain, because its lvt loads sat within 0.2 V of vdd at ff and 125 C, and 40 deg of phase margin at ss_cold. A narrow regular-Vt pair, lvt loads at W/L = 0.5, two fingers on the units and 10 fF on the amplifier output gave 65 to 73 deg in a deck of the ramp alone. The ratio is now 0.987 at ff_hot_low and 0.996 or better at the other six corners, at 0.360 V/us at tt (`vtc_tb`). The current is 1 % down at 1.49 V, about 0.065 V above the highest crossing rather than the 0.1 V that the plan asks, because no weak-inversion source saturates within 0.09 V at 125 C. Standby at ff_hot rises from 21 to 47 nA through lvt leakage (0.05 nA at tt), and the wake to 0.1 % takes 4.4 us at ss_cold against 3.5 us.

**Reference sink that would not start.** With the reference branch's sink at L = 19.5 um, the whole-chain reading deck stopped on its first timepoint at ss_cold, with a singular matrix at the operating point and with `uic` alike, and so did a deck of the ramp alone started from 0 V. The ss model fails there at L = 19.5 and 20 um and starts at 18 and 16 um, so the sink is L = 18 um. That raised the charging current by 3.7 %, and C_R went from 24.8 to 25.3 um a side to hold 0.360 V/us. The amplifier's phase margin was measured again after this change by `ramp_loop_tb`, which breaks the loop at the pair's input with Middlebrook's two injections on an open copy of the block, which `scripts/open_ramp_loop.py` generates from the block's netlist at build time and which the deck compares with the block itself at DC and in AC. It reads 67.4 deg at tt, 66.8 deg at ss_cold and 70.6 deg at ff_hot, the worst of the ramp at 0.3 V and at 1.43 V, and 66.7 to 71.2 deg at the crossed corners, with 26 to 37 dB of DC loop gain (`signoff sim` of `ramp_loop_tb` at each corner on commit 91ee567, whose schematics are those of commit 8d78c38). The copy with the sink back at L = 19.5 um read 67.2 deg at tt, so the change hardly moved the margin. CI holds the margin at 45 deg or more at tt, ss_cold and ff_hot as a row of the project's own (ramp_boost_phase_margin in `signoff/begonia.toml`).

**Top-trip kick read across the ramp's bend.** The old `vtc_tb` fitted lines to the ramp around each trip and read 0.23 to 0.85 mV at the top trip at the slow corners, because the fit picked up the bend near the top. The bench now runs a second, identical ramp with its own comparators, whose trip lies outside the window, and takes the kick from the step of the difference of the two ramps, divided by the slope. Shifting the inputs by 40 mV moves the figure by 0.0002 mV or less. The kicks are -0.023 to -0.056 mV at the first trip over the seven corners (-0.042 mV, 0.04 LSB, at tt). At ss_rc_low and ff_hot_low the ramp reaches its ceiling within the top trip's window, so the bench prints that figure as failed there.

**Ramp sag from DIBL.** A single pfet_01v8_lvt in weak inversion (W = 20 um, L = 8 um) lost 3.5 % of its current over the ramp (slope ratio 0.965), and a longer L did not help. The regular pfet stayed near 1.0 V of VSG whatever its size, so it never reached weak inversion. A self-cascoded lvt pair (a wide, short upper device) brought the ratio to 0.987 with the same headroom (`vtc_tb`, tt).

**Slow, mismatch-prone comparator delay.** The first stage had to slew its output from vdd to the second stage's threshold at a top-plate slope of only 0.1 V/us, which cost about 30 mV of overdrive and made V_s 159 mV. A smaller second-stage input device, a pfet clamp that holds the first-stage output near 1.1 V, and 0.75 uA in the first stage cut the delay's share to about 20 mV.

**Top plate slewing during track.** With a 0.25 uA load, the 0.29 pF top plate could not return to the auto-zero level within 1 us when vin falls between conversions. The first-stage load was raised to 0.75 uA and the clamp keeps that current flowing.

**Kick measurement skewed by ramp curvature.** A fit window of 100 to 250 ns around the top trip picked up the source's knee above 1.5 V and reported 0.048 mV of kick against a 0.003 mV baseline. The windows were cut to 50 to 150 ns, and the 0.61 V trip is reported on its own.

## Time path

**Ring too slow and too hungry.** The first ring ran at 5.6 ns and cost about 160 fJ a period, mostly crowbar current in a full-speed Schmitt trigger on a slow starved node. A longer bias diode restored the period, and a Schmitt with long-L feedback and a minimum output driver halved the buffer's energy.

**Starved Schmitt that would not switch.** Starving the Schmitt from vbp and vbn let its feedback devices overpower the starved stack. The output Schmitt is unstarved with weak feedback.

**Quarter-current delay replicas tracked badly.** Tcom/T moved by +4 % at ss_cold and -4 % at ff_hot, because a one-finger starver carries twice the internal-node capacitance per unit current of the ring's four-finger device. Two-finger, half-current replicas match it, and the spread fell to about +-1.3 % (`time_tb`).

**Time comparator drawing 58 uA while waiting.** The first double-tail latch's shared tail PMOS fought the NMOS that held the outputs low. Gating the tail lost decisions at dt = +30 ps. Each side now has its own pull-up gated by its own input, a cross-coupled NOR latch that draws nothing while waiting and decides correctly down to +-30 ps.

**Offset injection pulses on falling inputs.** The XORs also give a Tcom-wide pulse when both comparator outputs fall at the start of tracking. The sequencer holds the ring and the time comparator in reset from the read cycle on, so both are in reset before the outputs fall, and it stores the sign when both outputs have risen, before that reset.

**Phase-read ring.** The ring is now read at every stage (architecture, "TDC"), so the LSB is one stage delay. Its five gated starved stages run at tau = 2.83 ns at tt with a fixed 0.25 uA bias, 3.54 ns at ss_cold, 3.18 ns at ff_hot and 3.07 ns at ff, 1.98 V and 27 C (`time_tb`, commit 73f9eab). Offset injection gives N = 4.27, 4.19, 4.25 and 4.25 there. The ring draws 7.9 uA while running and 0.50 uA idle at tt. On the first cut (commit bce7506) the ring with its taps took about 0.46 pJ a period at tt, about 0.056 nJ over 120 periods, and the period counter about 0.012 nJ.

**Counter flops flipping in simulation.** At chgtol = 1e-15 the kit flops of the period counter changed state within one timestep while their clock was still, and counts came out whole periods off (393 for 303 in `time_tb` on the netlists of commit bce7506). The kit's cell netlists carry no junction areas, so the charge swing of their internal nodes lies under the tolerance. The period counter and its gates now use the kit cells as Magic extracts them from the kit's own layouts, with junction areas and wiring capacitance (`scripts/extract_kit_cells.py`, run by `make`). With them `time_tb` at tt (schematics of commit 661f361 with the extracted cells) counts correctly at chgtol = 1e-15 (count_long 303, N 4.257, 19,010 timepoints) against a run at 4 x tighter tolerances (chgtol 2.5e-16, trtol 1.75: count_long 302, N 4.255, 46,727 timepoints), and wrongly at the default 1e-14 (count_long 602), so `time_tb` runs at 1e-15. In the whole chain the same flops still flip at 1e-15 when the truncation tolerance is loosened (below).

**Uneven tap spacing.** With starvers of equal width, the nfet copy carried about half the pfet current, so the taps of falling nodes fired 0.6 LSB late, alternate codes were 1.6 and 0.4 LSB wide, and counts at tt were up to 1.2 LSB off. A three times wider nfet starver brought the spacing within +-0.4 LSB at every corner, but made the ring slower at the fast process than at typical (tau 3.78 ns at ff and 27 C against 2.85 ns), which the ramp does not follow.

**Stage delay against the ramp over corners.** Even at a fixed current the ring slows at the high supply and at the fast process (tt at 1.98 V is 1.18 times slower than at 1.8 V, ff at 1.8 V 1.12 times), while the ramp speeds up 1.13 times at ff. An exact 1:6 mirror of equal units made it worse (ff_hot 1.92 times tt), because the six-unit starvers added node charge, and one 1.26 um nfet starver fell to 0.87 of its tt current at ff while narrow units gain current there. Wide short diodes (1/1 um, four units) against narrow short starvers (pfet 0.42/0.25 um twice, nfet 0.42/0.5 um three times) now raise the starver current at ff about as fast as the ring slows: tau at ff and 27 C is 1.085 times tt and at ff_hot 1.12 times (commit 73f9eab). Two short pfet units also store more charge between starver and gate device, which brings the restart from 1.33 to 1.16 tau at tt. The tap gaps stay within 0.69 to 1.30 tau over corners (a ring-only deck).

**Drift of tau over a long window.** After the tracking change, the 300 LSB window of `time_tb` at tt read 1.33 to 1.37 LSB low, against one LSB, and a run at 4 x tighter tolerances read the same. When the window opens, the starver gates give channel charge back onto the bias lines: vbn rises about 0.7 mV and vbp falls about 0.2 mV, and both recover through the diodes in about 200 ns (70 tau). The first periods after a start therefore run about 0.5 % fast, and `time_tb`, which takes its LSB from one early period, set its long window 1.5 tau short. With vbn and vbp from ideal sources tau was flat within 0.04 % from the second period on. An nfet (W = 0.42 um, L = 0.3 um) with its gate on vbn and its source and drain on en_b now takes that charge from vbn as en_b falls and returns it when the ring stops. It draws no static current and leaves the wake unchanged (vbn within 50 uV 2.7 us after pd falls at tt, 4.4 us at ss_cold). A matched nfet and pfet pair over-corrected by 0.17 to 0.23 %, because the overlap charge of a minimum device already matches the kick, and an nfet at L = 0.5 um over-corrected by 0.13 %. The worst count is now 0.87 LSB at tt, 0.77 at ss_cold and 0.93 at ff_hot, with tau 2.839, 3.542 and 3.190 ns and N 4.245, 4.162 and 4.247 (`time_tb`, commit 7c75396).

**Keepers fighting reset.** Long-L keepers held n2 low against the reset pfet at ss_cold, and long-L enable devices at the node dumped channel charge at restart. The keepers are now disabled by hold = nor(en, rst), and their enable devices are minimum size beside the node.

**Spread of N.** Taking the late tap of the offset injection through a plain inverter gave N from 3.9 to 4.4 over corners. The late tap now passes through a copy of the tap Schmitt on a rising node, and the first replica stage takes its edge through the gate device, as n1 does at restart. The spread was 0.13 in `time_tb` on commit bce7506.

**Start delay against the window.** The first transition after the window opens takes 1.5 tau at tt and 1.85 tau at ss_cold, because n1 must climb from ground to the Schmitt's upper threshold. Every count therefore lagged the window by up to that much (1.30 LSB at ss_cold in `time_tb` on commit bce7506, against the one LSB that the bench asks). With the tracking change below the first p0 edge comes 1.51 tau after the window opens at tt, 1.57 at ss_cold and 1.00 at ff_hot, and the worst count at ss_cold is 0.76 LSB. N is not affected, because the first replica stage copies the same start, and Z removes the offset from X and S.

**Starver model bins.** Starvers with nf > 1 and W/nf = 0.42 um carried about 35 % less current than the same number of separate devices, and W = 0.55 um at L = 6.5 um fails the model bin check at ff. The bias diodes use m instead.

**Held taps and their lost load.** The taps of stages 2 to 5 now hold while the window is open (architecture, "TDC"), each as a clocked inverter that reads its node only while the ring is gated and a clocked feedback loop that latches it while the ring runs, so it never floats and has no hysteresis band. With the taps held, tau fell from 3.5 to 2.9 ns, because each held node lost about a fifth of the load that the switching Schmitt had given it. A pair of kit dummy gates (pfet and nfet, W = 1.4 um, L = 0.15 um) on each held node makes it up and tracks over corners, and the 1 fF wire loads stay (`time_tb` on commit 0331079).

**Stored charge in the pull-up.** With the gate devices between the starvers and the inverter, the node between gate and inverter sat about 0.5 V above a rising node, and after en fell it kept charging the node by about 0.08 V. Rising nodes read early, so codes alternated 0.69 and 1.29 LSB wide at tt and 0.43 and 1.56 at ss_cold. The gate devices now sit next to the node.

**Stale keeper charge.** A keeper's inner node charged from the held tap's value during the window and kicked the ring node when the keeper was enabled, which gave tap patterns of no ring state at ff_hot (11101, 11110). Each keeper is now a transmission gate from its node's own tap output.

**Ratioed tap feedback.** An always-on weak feedback (L = 8 um) gave the held tap a band of 0.06 V at tt but 0.26 V at ss_cold, beyond the 0.25 tau that the codes allow. The feedback is now clocked and off while the tap reads.

**Kick from resolving taps.** Tap inputs of W = 1.5 um kicked their node about 0.1 V toward mid-rail as the tap resolved, so nodes leaving their reset value read late at ff_hot. The inputs are now near minimum and the load is made up with the dummy gates.

**Stage delay against the ramp over corners, again.** With the new loads, long bias diodes (L = 1.6 and 9.6 um) made tau at ss_cold 1.34 times that at tt, which would put S near 840 there, and a stronger pfet to nfet starver ratio made held codes alternate by 0.2 LSB. Shorter diodes with fewer units (pfet L = 0.97 um, two units; nfet L = 4.3 um, one unit) give 1.26 and even codes at tt, ss_cold and ff_hot, at tau = 3.55 ns at tt with the fixed 0.25 uA of `time_tb`.

**p0 deciding late.** The minimum Schmitt on n1 with its long-L feedback decided 0.3 to 0.5 tau late at ss_cold, and the codes next to p0 fell to 0.40 LSB. Wider inputs (pfet 1.26 um, nfet 0.84 um) and no nfet feedback, which lowers the rising threshold, bring every code to 0.78 LSB or more.

**Floating n1 and a counted runt.** Enabling stage 1's keeper late, like the others, left n1 floating beside its switching Schmitt, and at ff_hot the Miller kick exceeded the Schmitt's band and p0 pulsed twice (count 15 where 5 or 6 was right). With the old keeper, which followed the Schmitt's inner node through stacked devices, n1 could settle against p0 near the threshold, and a window of 0.88 LSB at ff_hot read 10 because a rise was counted and then undone. Stage 1's keeper is enabled at once, as before, and passes p0 itself, so n1 always settles where p0 went.

**time_tb without the kit-cell counter.** `time_tb` now counts the rises of p0 from the waveform and decodes the taps 260 ns after each window, as the logic does. Counts taken from the waveform came out as 126.000001, so the decode loop ran one conversion too far and then read past a vector's end, which crashed ngspice. Counts are rounded and indices are guarded. At ss_cold the +20 LSB calibration window held only two rises of p0, so the first pass starts from a 5 ns LSB.

**Offset injection behind the slower ring.** Commit 0331079 slowed the ring from 2.84 to 3.55 ns at tt in `time_tb` (commits 7c75396 and 81ea558) and left ctoi as it was, so Tcom no longer spans the 4.25 stage delays that the design review aims at (C1). `time_tb` on commit 81ea558 reads N = 2.48 at tt, 2.52 at ss_cold and 2.67 at ff_hot, with tau 3.552, 4.491 and 3.556 ns, the worst count 0.83, 0.90 and 0.67 LSB and every code of a period 0.78 to 1.28 LSB wide. So Z is 2 where the design expects 4, and code 0 of X, which is 2 (1 - N + Z) LSB wide, narrows from the planned 1.5 LSB to about 1.0 at tt and ss_cold and 0.66 at ff_hot, where a quarter-LSB step can miss it. The replicas in ctoi had to be rebuilt from the current ring stage, with its gate devices, tap input and dummy loads (below).

**Standby current of ctoi.** ctoi has no pd input. In power-down the bias shuts vbn and vbp, so the starved stages of both delay lines are driven by nothing, their outputs settle near mid-supply, and the Schmitt triggers and gates after them conduct. A deck outside the project of bias, ctoi and gro alone, each on its own supply ramped from 0 to 1.8 V in 2 us, with pd high, comparator outputs low and zero high (tt, 27 C, schematics of commit 81ea558), read 29.4 uA in ctoi between 150 and 200 us, with its delay-line nodes at 0.80 to 0.82 V, against 0.27 nA in the bias and 0.24 nA in gro. A DC operating point can place those nodes at the rails and show a few nA, which hides the fault, so standby must be measured after a supply ramp, as the power bench does. ctoi now has that input (below).


**Offset injection rebuilt on the held-tap ring.** ctoi now has one replica line on both inputs. The window opens at the first comparator output. It closes when a copy of the p0 Schmitt sees the end of the line rise, and the line starts once both outputs are up. The window is therefore |dt| + Tcom wide for either sign, with half the stages that two crossed lines need, and no window opens when both outputs fall together. In Z the gates take tinp out, so tinn alone opens the window and starts the line. The line is three copies of the gro stage on vbn and vbp. The first takes its edge through its gate devices, as en_b restarts n1, and carries the gate load of the p0 Schmitt inputs. The other two carry about 1.6 ring-node loads each, so that two stages span the 3.25 tau after the first p0 edge. `time_tb` on commit 9bbbdee reads N = 4.249, 4.269 and 4.256 at tt, ss_cold and ff_hot (tau 3.551, 4.494 and 3.556 ns), with Z = 4, the worst count 0.85, 0.94 and 0.71 LSB and the two signs within 0.02 LSB of each other. ctoi has 51 MOSFETs instead of 196, and `time_tb` at tt takes 72,282 timepoints and 106 s against 104,400 and 265 s on commit 00569b6. A reading at tt and 27 C on commit 9bbbdee reads Z 4, X -102, S 1042 and N 4.236 in 55,646 timepoints and 182 s at chgtol 1e-16 and trtol 1.

**Replica loads that did not track.** Equal pfet and nfet gate loads on both replica nodes gave N = 4.23, 4.27 and 4.13 at tt, ss_cold and ff_hot, and plain wiring capacitors gave 3.79, 4.01 and 3.57 (a short deck of ctoi and gro at chgtol 1e-16 and trtol 1, on trial schematics that were not committed). At ff_hot a falling ring node slows by about 16 % against tt, relative to tau, while a heavily loaded falling replica node slowed by only 2 to 7 %. A pfet gate load on the falling node d2 raises N at ff_hot about 1.4 times as much as at tt, and load on the rising end node d3 lowers it there, so d2 carries 8 um of pfet and 5.2 um of nfet gate, and d3 only the Schmitt copy and 1.5 um of pfet gate.

**Power-down input of ctoi.** pd parks d1 and d3 low and, through its own inverter, d2 high. These are the states that the idle line holds, so no parking device fights a stage while the bias lines fall. The remaining gate inputs follow the comparator outputs, which are low in power-down. A deck outside the project of bias, ctoi and gro, each on its own supply ramped to 1.8 V in 2 us with pd high (tt, 27 C), reads 0.30 nA in ctoi between 150 and 200 us on commit 9bbbdee, against 29.4 uA on commit 00569b6. Awake and idle, ctoi draws 0.31 nA.

**Counted runt as the window closes.** On the schematics of commit 8009637, `time_tb` at ss_rc_low read one window as 15 where 5 was right (max_error_lsb 9.08, 3 code faults, code widths 0.09 to 1.79). en fell while n1 was falling through the Schmitt threshold. Stage 1's keeper, a transmission gate from p0, was enabled about 1 ns later and shared charge between n1 (0.57 V) and p0 (1.62 V). p0 fell to 1.0 V in 0.3 ns and the loop stopped at its unstable point, where p0 equals n1, 76 mV below vdd/2. After about 8 ns at 0.7 V p0 recovered and crossed vdd/2 a second time, across a band of about 30 ps of closing times. Stage 1's keeper is now a clocked inverter from the Schmitt output tq1, so p0 carries no keeper charge, and the unstable point lies within 9 to 74 mV of vdd/2. The pull-up enable is hold_k, from its own inverter with a 1.26 um nfet, because with hold_b the pull-down turned on about 0.2 ns earlier and at ff_hot a rising n1 was counted and then undone. ctoi's late_b carries a matching gate load for the keeper's load on tq1 (commit 0ef05f6). `time_tb` reads no runt and no code fault at the three locked and four crossed corners, N 4.21 to 4.28, the worst count 0.80 to 0.97 LSB and codes 0.79 to 1.38 LSB wide, and p0 comes no closer than 0.43 V to vdd/2 after a close. Any bistable keeper keeps a metastable point; with the mend it is about 1e-17 s of closing time wide at ss_rc_low.

**Held taps flipping in simulation.** The latch that held each tap of stages 2 to 5 while the ring ran flipped within one timestep in 47 of 200 windows of `time_tb` at ss_rc_low at chgtol 1e-15, and never at 1e-16, because the charge of a 1 to 2 fF latch node is below the truncation tolerance. A flipped tap starts its read from the wrong value, which gave a reversal at 12.7 LSB in the same run. Each tap is now held at its reset value by one clocked device, which has nothing to flip, and dummy gates keep the tap output load (commit 0ef05f6).

**Fine sweeps in time_tb.** A band of 0.005 LSB falls between the points of a 0.098 LSB sweep, so `time_tb` now searches the first conversion for the widths at which the first fall and the second rise of p0 are decided, closes 30 windows 0.01 LSB apart across each, and prints `p0_runts` and `p0_margin_v`. On the circuit of commit 8009637 the fine sweeps read no count error at ss_rc_low in two runs, but `p0_margin_v` was 0.10 and 0.12 V, against 0.80 V after the mend (commit d52e332). The bench costs about 43 % more timepoints.

## Chain

**Logic held unknown at power-up.** The reset flops were cleared on the falling edge of en, and en that starts low has no edge, so the logic came up unknown in Icarus. The reset is now qualified by en itself, so it holds from power-up.

**Unknown states doubling clock edges.** An adc_bridge with distinct low and high thresholds passes an unknown state on every edge, and the logic saw 0 to X to 1 as two rising edges. Every bridge into the logic uses one threshold at vdd/2.

**Ring clock through the logic bridges.** With ring_clk bridged into the logic, every ring edge became an event, and a ring with an adc_bridge and one toggle flop took 2.8 times the timepoints of the ring alone. The count enable and the two-bit ripple prescaler moved into kit cells beside the ring (`spice/ring_prescaler.sp`), so the logic saw a quarter of the ring rate, and the first prescaler bit was held low at its input until the read cycle. The phase-read ring keeps the rule and goes further: its period counter and tap gates (`spice/ring_readout.sp`) show nothing to the logic until the window has closed.

**Whole delay line switching in one timestep.** At ngspice's default charge tolerance (1e-14 C), the charge of a 5 fF node lies under the truncation-error tolerance. When both comparators fired, the solver took one 1.9 ns step in which all 26 stages of both delay lines of the offset injection switched at once, so the Z window never opened and Z read 0 (seen at tt in a reading run saved to a waveform). A looser timestep tolerance (`xtrtol = 7`) and device bypass gave the same kind of error, and bypass also moved X by 8 counts. The chain benches set `chgtol = 1e-15` (`benches/options.inc`), with which the window opens for 14.5 ns. At 1e-16 the comparator crossings still moved by about 6 ns in absolute time, common to both comparators; how much of that remains in X is not measured yet.

**Steps bench and Icarus.** The steps bench's step counter was a second Icarus design beside the logic, which ngspice cannot load. Its index is now six XSPICE toggle flops. A second `tran` in the same ngspice process, with or without `reset`, still reloads d_cosim and fails with "This VVP simulation has already run", after which the logic has no ports, so the bench must take its LSB from a separate ngspice run or within one `tran`.

**Power-down unknown after enable.** In d_cosim, en reaches Icarus low at time zero with no falling edge, so the wake synchronizer stays unknown, and from en's rise until the first clk edge pd sits at the bridge's undefined level (vdd/2) instead of high (seen in a Z-only copy of the reading deck on the merged logic). In hardware the reset is a level and the flops start cleared. The resets are now formed in always_comb, which runs once at time zero, and the wake flops clear on the rising edge of en_low = ~en, so a reset that starts asserted reaches every flop in simulation as it does in silicon. The reset bench (`benches/logic/reset_tb.sv`, bench logic, row logic_reset) starts every input low by declaration, which gives no edge at time zero, and counts the output bits that are ever unknown between clk edges over two wakes: 46 before the change (X, S, Z, done and timed_out while en was low) and 0 after it. The planted fault wake_reset_edge puts the old falling-edge clear back, and leaves pd unknown for two clk cycles after en rises.

**Simulation time of a reading.** The plan budgets one whole-chain reading at tt at 4 CPU-minutes. The first circuit took 65 to 95 CPU-minutes, and the phase-read ring before commit 0331079, which ran about ten times fewer periods, still took about 36. Every figure below is ngspice's own analysis time from `rusage all`, with 7 to 11 runs sharing 8 cores, so the times carry perhaps 30 % of load noise; the timepoint and iteration counts do not.

What was tried on the first circuit (commit 69ddb66, the first 8 us of a reading at tt, which hold 6 us of wake-up with clk running):

| Setting | Timepoints | Analysis time |
|---|---|---|
| clk through a kit buffer, 10 ns print step (as committed then) | 5,346 | 208 s |
| print step 50 ns | 4,974 | 209 s |
| clk from the source through 1 kohm, 2 ns edges | 3,450 | 134 s |
| and KLU | 3,512 | 87 s |
| and xtrtol = 7 | 1,751 | 51 s |

An idle clk cycle cost 52 to 60 timepoints with 2 ns edges, 47 to 55 with 10 ns edges, 42 to 50 with 25 ns edges and 22 with a sine, so its edges set the cost and not the print step. Each bridged edge and each corner of the source waveform restarts the integration with a short step. The benches now take clk from the source through 1 kohm with 5 ns edges (`benches/clk.inc`), except the power bench, whose mapped logic would draw crowbar current from a slow edge.

On the phase-read ring (netlists of commit bce7506, tt, 27 C, KLU, device bypass, xtrtol = 7):

| chgtol | Z | X | S | N | tau | Timepoints | Iterations | Analysis time |
|---|---|---|---|---|---|---|---|---|
| 1e-15 | 24 | -136 | 1335 | 4.367 | 3.04 ns | 40,735 | 208,219 | 1,513 s |
| 1e-16 | 4 | -116 | 1160 | 4.353 | 3.03 ns | 78,369 | 288,388 | 2,136 s |

At 1e-15 the counts are wrong: Z = 24 is four stage delays and two whole periods, because the period counter's kit flops changed state between clock edges (the same fault that `time_tb` showed). The same setting gave Z = 34 and X = -935 at ff_hot and 27 C. Against a run at 4 x tighter tolerances on the same netlists at tt and 27 C (chgtol 2.5e-17, trtol and xtrtol 1.75, no bypass: Z 4, X -113, S 1150, N 4.261, tau 3.018 ns, 220,398 timepoints, 5,991 s), the run with bypass and xtrtol = 7 (Z 4, X -116, S 1160, N 4.353) differs by 3 and 10 counts and by 0.09 in N, beyond the 1 LSB and 0.05 allowed, so neither is kept.

**Where a reading's timepoints go.** A reading at tt and 27 C on the netlists of commit 661f361 with the settings of `benches/options.inc` (chgtol 1e-16, trtol 1 as XSPICE forces, KLU) read Z 4, X -118, S 1202 and N 4.244 (tau 2.889 ns) in 173,857 timepoints, 543,293 Newton iterations and 4,083 s. Its waveform shows about 220 accepted timepoints a microsecond while only clk runs (55 a clk cycle) and about 28,000 a microsecond while the ring runs, about 800 a ring period, so the ring's 130 or so periods are four fifths of the run. The ring alone, in a deck outside the project of gro and the period counter at a fixed 0.25 uA with no XSPICE device (schematics of commit 661f361 with the extracted counter cells, tt), took about 230 timepoints a period at chgtol 1e-15 and trtol 7, 280 with the counter, 100 at 1e-14 and 500 at 1e-16. The first circuit's ring cost 66 a period at 1e-15. Each stage transition of the phase-read ring fires three fast events (the starved inverter, its Schmitt tap and the tap's output inverter) beside the charge sharing at its gate devices, and every one of them sets the step.

**Settings tried for the chain (open).** Three attempts at a cheaper setting, each checked against the counts of the run above or of a 4 x tighter run:

| Attempt | Netlists | Result |
|---|---|---|
| Device bypass and xtrtol = 7 at chgtol 1e-16 | bce7506, 73f9eab | Counts 3 to 10 off at tt and 27 C (table above), whole periods off on the retuned ring |
| Kit cells extracted from their layouts (above), chgtol 1e-15, xtrtol = 7 | 661f361 and the extracted cells | 43,541 timepoints and 1,360 s at tt and 27 C, but X -199 against -118: bit 3 of the period counter changed state at the first p0 rise after the ring had been held, in one 1.1 ns step. Z 24 at 125 C, and at -40 C the counter held 177 after 113 rises of p0 |
| The same with estimated wiring on the counter (3 fF on p0 and each q_b, 2 fF on each q) | 0fa3e26 | At tt and 125 C, started from an operating point, Z 4, X 221, S 1214 and N 4.368 with the counter matching the p0 rises in every window (45,295 timepoints, 1,556 s). Started from rest (commit 0fa3e26, as the bench now does), X -158 at tt and 27 C, Z 110 at -40 C, Z 52 at 125 C, Z 54 at ff_hot and 27 C and X 1479 at ff_hot and 125 C. Only ss_cold gave plausible counts (Z 4, X -319, S 1065 at -40 C and Z 4, X -126, S 1260 at 27 C) |

Each of these runs took 39,000 to 50,000 timepoints and 1,360 to 2,480 s with 8 to 13 runs sharing 8 cores, so a correct reading at chgtol 1e-15 would cost about 25 CPU-minutes, still six times the budget. The flops fail only where the solver steps across a whole clock edge of the ripple chain, which a quiet spell before the window invites, and which trtol = 7 allows. `benches/options.inc` therefore stays at chgtol 1e-16 with trtol 1, the one setting whose reading at tt and 27 C agrees with a tighter run (X -118, S 1202, N 4.244 against X -118, S 1201, N 4.236 at chgtol 2.5e-16 and trtol 1.75 with the extracted cells, 144,578 timepoints). Its comparison at ss_cold and ff_hot is not made yet, and neither is one at 4 x tighter than itself. A smooth clk (a tanh of a sine, no breakpoints) cut the accepted timepoints of the 12 us wake from 34 to 22 a clk cycle (a wake-only copy of the reading deck at tt on the schematics of commit 661f361 with the extracted counter cells), but raised the Newton iterations by half and the analysis time from 87 to 121 s, so the pulse clk stays. Reaching the 4-minute budget needs a ring whose stage transitions fire fewer fast events, or fewer ring periods a reading, and a period counter that tolerates a coarse step.

The reading, supply, first, steps, inaccuracy and power benches therefore stayed out of CI on that ring. On the held-tap ring the reading, supply and first benches run in CI (below).

**Phase-read chain at 125 C and at the fast process (open).** The failures that earlier runs showed at tt at -40 and 125 C and at ff_hot were the period counter's flops changing state in the simulation, not the circuit: on the saved waveforms of the second attempt at tt at -40 and 125 C, each wrong count comes with a window after which the counter holds a value other than the number of p0 rises in it. Readings on the netlists of commit 0fa3e26 (extracted counter cells with their wiring, the old ramp source, no charge-return device):

| Corner and temperature | Setting | Z | X | S | N | tau | Timepoints | Analysis time |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | chgtol 2.5e-16, trtol 1.75 | 4 | -118 | 1201 | 4.215 | 2.889 ns | 145,138 | 4,413 s |
| ff_hot, 125 C | chgtol 2.5e-16, trtol 1.75 | 4 | 179 | 990 | 4.233 | 2.094 ns | 120,607 | 3,878 s |
| ss_cold, -40 C | chgtol 2.5e-16, trtol 1.75 | 4 | -318 | 1064 | 4.177 | 5.424 ns | 169,438 | 5,018 s |
| ff_hot, 27 C (commit 7c75396) | chgtol 1e-16, trtol 1 | 4 | -97 | 995 | 4.250 | 2.526 ns | 152,009 | 3,807 s |
| ff_hot, 125 C | chgtol 1e-16, xtrtol 7 | 4 | 179 | 989 | 4.230 | 2.096 ns | 65,755 | 1,895 s |
| ff_hot, 27 C | chgtol 1e-16, xtrtol 7 | 14 | -88 | 985 | 4.289 | 2.527 ns | 68,160 | 1,959 s |
| ss_cold, -40 C | chgtol 1e-15, xtrtol 7 | 4 | -319 | 1065 | 4.280 | 5.427 ns | 49,395 | 2,417 s |
| ss_cold, 27 C | chgtol 1e-15, xtrtol 7 | 4 | -126 | 1260 | 4.133 | 3.699 ns | 45,253 | 2,243 s |

At ff_hot and 125 C, chgtol 1e-16 with xtrtol 7 matches the tighter run within one count and 0.003 in N at about half its timepoints. At ff_hot and 27 C the same setting read Z = 14, while the kept setting (chgtol 1e-16, trtol 1, on commit 7c75396, whose time path differs only by the charge-return device) read Z = 4 with the same raw X and S counts within one. Its waveform shows how the flops fail: the solver stepped 1.83 ns across the moment when both comparator outputs rose and the window opened, and within that one step bit 0 of the period counter went from 0 to 1 with its clock (p0) still low. The flop's latch converged to its other state while the nodes around it jumped, and the error check accepted the step. A wider timestep tolerance makes such steps likelier, but none of the settings tried rules them out, so the remedy has to keep the solver from stepping across a comparator trip, or make the flops' state survive such a step. A first try of the former, chgtol 1e-16 with xtrtol 7 and the step capped at 1 ns (the tmax of `tran`), read Z 4, X -106, S 1085 and N 4.337 at ff_hot and 27 C on commit 8d78c38, with the counter matching the p0 rises in every window, in 93,456 timepoints and 2,665 s, and Z 4, X -127, S 1290 and N 4.240 at tt and 27 C in 104,094 timepoints and 2,998 s; it has no tighter run to compare with yet, but the kept setting on the same commit read Z 4, X -126, S 1292 and N 4.237 at tt and 27 C in 185,335 timepoints and 4,855 s. On that commit S at tt is 1290 against 1202 on the old ramp source, because the bias block sinks about 5 to 7 % less into the new source's ib pin than the fixed 0.25 uA of `vtc_tb`, which slows the chain's ramp. That is above the 900 to 1200 that the plan gives at tt, and costs that many more ring periods. At ss_cold and -40 C, chgtol 1e-15 with xtrtol 7 read the counts of the tighter run within one, but N 0.10 higher (4.280 against 4.177), twice what the comparison allows, so that setting would fail there even without lost counts.


**Capped step and the accuracy of S (open).** The step cap was then tried with looser tolerances, each against a run at chgtol 2.5e-16 and trtol 1.75 with the same 1 ns cap and no bypass (T1 below). The runs used copies of the reading deck that differ from `benches/reading.sp` only in the options, the tran line and about 20 more saved nodes with a waveform write, on the schematics of commit d94e2cf, with 7 to 9 runs sharing 8 cores:

| Setting (step capped at 1 ns unless given) | Corner and temperature | Z | X | S | N | tau | Timepoints | Analysis time |
|---|---|---|---|---|---|---|---|---|
| T1: chgtol 2.5e-16, trtol 1.75 | tt, 27 C | 4 | -126 | 1291 | 4.237 | 2.892 ns | 175,269 | 4,784 s |
| T1 | ff_hot, 27 C | 4 | -105 | 1086 | 4.250 | 2.526 ns | 157,215 | 4,189 s |
| T1 | ss_cold, -40 C | 4 | -330 | 1105 | 4.199 | 5.427 ns | 195,784 | 5,271 s |
| chgtol 1e-15, trtol 7 | tt, 27 C | 4 | -126 | 1288 | 4.349 | 2.899 ns | 68,116 | 2,092 s |
| chgtol 1e-15, trtol 7, bypass | tt, 27 C | 4 | -128 | 1296 | 4.230 | 2.898 ns | 68,375 | 1,699 s |
| same | ff_hot, 27 C | 4 | -107 | 1096 | 4.243 | 2.534 ns | 63,107 | 1,543 s |
| same | ss_cold, -40 C | 4 | -335 | 1111 | 4.177 | 5.427 ns | 72,319 | 1,764 s |
| same | tt, -40 C | 4 | -343 | 1197 | 4.240 | 3.763 ns | 74,984 | 1,904 s |
| same | tt, 125 C | 4 | 235 | 1311 | 4.222 | 2.325 ns | 69,038 | 1,670 s |
| chgtol 1e-14, trtol 7, bypass, step capped at 0.5 ns | tt, 27 C | 4 | -127 | 1292 | 4.312 | 2.914 ns | 61,623 | 1,498 s |
| chgtol 1e-15, trtol 2, bypass | tt, 27 C | 4 | -127 | 1298 | 4.217 | 2.897 ns | 103,904 | 2,363 s |
| same | ff_hot, 27 C | 4 | -107 | 1097 | 4.251 | 2.525 ns | 97,471 | 2,230 s |
| same | ss_cold, -40 C | 4 | -333 | 1106 | 4.196 | 5.426 ns | 112,922 | 2,569 s |

With the cap no run lost a period count, at any tolerance, so the cap removes the flop failure above. Two other errors remain. At chgtol 1e-15, S reads 5 to 11 counts high at tt and ff_hot whatever the truncation tolerance, and X 2 to 5 off, against one allowed. The saved waveforms at ff_hot and 27 C show why: the ramp runs 0.5 % slower in both X and S (0.4687 against 0.4711 V/us between 0.2 and 0.6 V), and the S window is 25 ns longer (2,769 against 2,744 ns), while tau agrees within 0.04 % and the ring's bias pin within 10 uV. `vtc_tb` at ff_hot on the same schematics, whose ramp runs on a fixed 0.25 uA, gives the same slope within 1 ppm at chgtol 1e-15, at 2.5e-16 with trtol 1.75 and at 6.25e-17 with trtol 0.5 (0.40695 V/us), and the same again with the 1 ns cap at the first two, so the error lies in what feeds the ramp in the chain, not in the ramp and comparators. Which node carries it is not found yet. At trtol 7, N scatters by up to 0.11 (4.230 to 4.349 at tt between two runs that differ only in bypass, 4.337 against 4.250 at ff_hot for chgtol 1e-16), although the edges that it is measured from are resolved to 80 ps or better. So a setting that passes the comparison needs chgtol at or below about 2.5e-16 and trtol at or below about 2. That costs 4,200 to 5,300 s a reading, about what `benches/options.inc` (chgtol 1e-16, trtol 1, no cap) costs, and whose reading at tt and 27 C on the same schematics agrees with T1 within one count and 0.001 in N (X -126, S 1292, N 4.237, 185,335 timepoints, 4,855 s). `benches/options.inc` therefore stays as it is. On the same schematics it reads Z 4, X -105, S 1086 and N 4.250 at ff_hot and 27 C (164,067 timepoints, 4,258 s) and Z 4, X -330, S 1105 and N 4.199 at ss_cold and -40 C (203,547 timepoints, 5,356 s), the counts of T1 within one (S 1292 against 1291 at tt, the others equal) and N within 0.002 at all three corners. A run at chgtol 2.5e-16 and trtol 0.5 with the cap, which is 4 x tighter than the chgtol 1e-15, trtol 2 setting of the table, read the same again at ff_hot and 27 C (Z 4, X -105, S 1086, N 4.251, 190,496 timepoints, 4,854 s), so that cheaper setting fails its own comparison by 11 counts of S. The comparison that D4 asks of the kept setting, against a run at 4 x tighter than itself (chgtol 2.5e-17, trtol 0.25, `benches/options_tight.inc`), is not made, because such a run would take several hours; the kept setting agrees instead with two looser runs at three corners.

**Why a reading could not reach 4 CPU-minutes.** A ring-only deck outside the project (gro of the schematics of commit d94e2cf with the extracted period counter, tt, a fixed 0.25 uA bias, 1 us of ringing, chgtol 2.5e-16, trtol 1.75, step capped at 1 ns) took 34,007 timepoints and 204 s at a 23.2 ns period, about 790 timepoints a period. The same deck with the taps, keepers and output inverters of stages 2 to 5 removed ran at 12.1 ns and took 35,342 timepoints and 203 s, about 425 a period. Each fast event (a stage, a Schmitt tap or its output inverter switching) costs about 26 to 30 timepoints at this tolerance, so the taps make up about half of the ring's cost. A reading runs the ring for about S tau, 3.7 us at tt plus X and Z, and S must stay near 1,000 for the resolution row, so the ring alone costs about 140,000 timepoints at a tolerance that reads S correctly, or about 70,000 if the taps of stages 2 to 5 were gated while the ring runs and the stages reloaded to keep tau. At the 10 to 30 ms a timepoint that the chain's 5,717 equations cost, that is still 12 to 35 CPU-minutes, against the 4-minute budget, which is listed as missed. Commit 0331079 has since held those taps while the ring runs. A reading of the current chain at tt and 27 C takes 57,605 timepoints and 860 s at the kept setting, and 52,992 to 66,945 timepoints and 775 to 975 s over the seven readings of CI, with 9 runs sharing 8 cores (`signoff run` of `signoff/begonia.toml` on the schematics and benches of commit 8b3a6db), still about three and a half times the budget. With ctoi at 53 MOSFETs (commits 9bbbdee and 0ef05f6) the chain has 509, and a reading at tt and 27 C now costs 55,573 timepoints and 205 to 229 s of analysis inside CI on commit f62d67c, with the other CI runs sharing 8 cores, within the budget.

**Kept setting against a 4 x tighter run.** The comparison that the previous chain passed was not what it claimed. `benches/options_tight.inc` set `xtrtol=0.25`, and ngspice reads xtrtol as a whole number: a small deck with an XSPICE gate takes exactly the same timepoints at xtrtol 1 and 1.5, and at 0.25, which becomes 0, it stops at once. The tight runs of commit 8b3a6db were therefore 4 x tighter in chgtol alone, and the d_cosim "time reversal" error of the tight run at tt may come from that. A trtol below 1 must be set with `.option trtol`, which ngspice keeps (it only cuts values above 1 when XSPICE devices are present). `benches/options_tight.inc` now sets chgtol 2.5e-17 and trtol 0.25, exactly 4 x tighter than the kept chgtol 1e-16 and trtol 1. On the schematics and logic of commit c3d2c4a (rebuilt ctoi, new trim DAC, resets in always_comb), each corner at its own temperature, copies of the reading deck as `signoff sim` writes it, 7 to 10 runs sharing 8 cores:

| Corner and temperature | Setting | Z | X | S | N | Reading against its tight run | Timepoints | Analysis time |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | kept | 4 | -101.886 | 1042.04 | 4.2358 | -0.004 C | 55,876 | 260 s |
| tt, 27 C | tight | 4 | -101.998 | 1043.19 | 4.2367 | | 110,462 | 428 s |
| ss_cold, -40 C | kept | 4 | -254.628 | 855.619 | 4.4467 | -0.011 C | 63,590 | 267 s |
| ss_cold, -40 C | tight | 4 | -254.779 | 856.209 | 4.4492 | | 126,307 | 445 s |
| ff_hot, 125 C | kept | 4 | 167.388 | 932.796 | 4.1326 | +0.005 C | 50,836 | 240 s |
| ff_hot, 125 C | tight | 4 | 167.534 | 933.692 | 4.1356 | | 103,775 | 381 s |

Z is equal, N agrees within 0.003, A times the difference of the unrounded mu is within 0.011 C, S (and with it the resolution) within 0.13 %, and the rounded X counts are equal, so the kept setting passes every test of the comparison at all three corners. Cheaper settings failed, each against its own 4 x tighter run (chgtol divided by 4 and trtol 1, or trtol 0.5 for xtrtol 2):

| Setting | Corner | X | S | N | Against its tight run | Timepoints |
|---|---|---|---|---|---|---|
| chgtol 1e-16, xtrtol 5 | tt, 27 C | -101.808 | 1039.79 | 4.2312 | -0.05 C, N -0.007 | 28,995 |
| same | ss_cold, -40 C | -255.633 | 859.848 | 4.5305 | N +0.083 (fails) | 33,084 |
| same | ff_hot, 125 C | 167.011 | 930.276 | 4.2312 | N +0.098 (fails) | 26,299 |
| chgtol 1e-16, xtrtol 4 | tt, 27 C | -101.789 | 1040.16 | 4.2298 | -0.034 C | 32,687 |
| same | ss_cold, -40 C | -255.399 | 858.030 | 4.4549 | -0.02 C | 36,534 |
| same | ff_hot, 125 C | 167.019 | 932.495 | 4.1290 | -0.12 C (fails) | 28,744 |
| chgtol 5e-17, xtrtol 4 | ff_hot, 125 C | 168.830 | 932.791 | 4.2305 | N +0.097 (fails) | 34,045 |
| chgtol 1e-16, xtrtol 2 | ff_hot, 125 C | 167.247 | 933.706 | 4.1293 | -0.11 C (fails) | 39,217 |

The three tight references at ff_hot (chgtol 2.5e-17 with trtol 1 and 0.5, and 1.25e-17 with trtol 1) read X 167.42 to 167.48, S 933.0 to 933.4 and N 4.130 to 4.134, so they agree with each other and with the kept run. The looser settings scatter by up to 0.1 in N, in both directions, which is not a trend that a finer choice between them would remove. `benches/options.inc` therefore stays at chgtol 1e-16 and trtol 1.

**Inaccuracy bench that could not run.** The inaccuracy command writes its own decks, and its first run on the phase-read chain stopped three times. ngspice could not read $ROOT, which the included netlists use, because a command does not get it from signoff. With ROOT set, the kit buffers of the host pins were missing from the netlist that signoff hands to a command. With both, the logic's co-simulation loaded no design, because ngspice expands $ROOT in an include path but not inside a .model line. The bench now passes ROOT to ngspice, lists the two kit buffers among its cells and inlines the project's included files with the path written out (`tests/test_inaccuracy.py`). A deck that it builds now starts with the logic loaded, but no full run of the bench exists yet.

**Result pins read mid-edge.** The reading bench stopped the transient as done crossed 0.9 V and decoded the result pins at that instant. Done and the result registers change on the same clock edge, so at ff_hot (1.98 V, decoding threshold 0.99 V) every pin still read low and the reading showed S = 0. The bench now runs to a fixed 48 us, takes the done time from a measurement, and decodes the pins, which hold until en falls, at the end.


## Logic and model

**Trim search.** The search is a successive approximation from code 64 (module trim_search in `rtl/sequencer.sv`). Each bit is tried with four readings, and it is cleared when 2^15 sum(S + X) exceeds expected x sum(S), because a higher code raises a and with it mu. The product is formed one bit of sum(S) a clock cycle, from the top, which keeps the mapped logic at 1,071 cells against the 1,694 that a multiplier took (the logic was 378 cells before the search). The search changes the code only while the sequencer is idle, and waits 16 clk cycles (4 us) for the front end before each window; that settling has not been checked on transistors. A search takes 28 readings, about 420 us at 27 C. Afterwards trim holds the result and cal_done stays high until en falls or cal rises again. The search keeps the largest code whose reading does not exceed the expected mu, so it can stop one code (about 0.18 C) below the nearest code; comparing against the expected mu less half a code would centre it. The flow on commit d79cf16 still closes at 4 MHz: setup slack 15.84 ns, hold 0.174 ns, no routing or antenna violation (flow bench).

**Real-number model.** `model/begonia_model.sv` turns the front end's figures into comparator crossings at (v + trip overdrive)/slope after ramp release, and opens a window from the first edge to Tcom after the second. It drives p0 every 5 tau from the start delay, and resolves the held taps 1 ns after the window closes. Its figures come from frontend_tb, vtc_tb and time_tb at -40, 27 and 125 C, through `scripts/model_params.py` into `model/params_tt.json`, and are interpolated quadratically in temperature. At tt and code 64 it reads -39.67, 26.35 and 125.02 C. The block benches run the ring at a fixed 0.25 uA bias, so the model's tau does not follow the chain's, and its counts differ from a transistor reading while mu agrees. Parameters now exist for tt, ss_cold and ff_hot, from the block benches on commit 97cdf90.

**Model against the chain.** The model bench (`benches/model.py`) wakes the logic around the model once at code 64 in Icarus, with the parameters of the run's corner, then takes a transistor reading at the same corner and temperature, and prints the difference of the two readings in degrees. At tt and 27 C it reads -0.15 C (26.30 against 26.45 C, `signoff sim signoff/begonia.toml model --corner tt --at temp=27` on the tree after commit 97cdf90). In CI on commit ab1cb9d it reads -0.21 to +0.12 C at eight of its nine points (tt, ss_cold and ff_hot at -40, 27 and 125 C), but +4.97 C at ss_cold and -40 C, where the model reads +0.32 C off and the chain -4.64 C. The model is built from the block benches, which run the ramp and the ring on a fixed 0.25 uA, and it gives the chain's figures elsewhere, so the chain at ss_cold and -40 C has an effect that the block benches do not show. It has not been found yet, and model_agreement stays on the pending list.

**Planted fault out of date.** The planted fault small_compensation patches the PTAT amplifier's compensation capacitor by its old size, so after the amplifier change it no longer applied, and CI on commit 74c9f43 ended SIGNOFF FAIL on the fault, with every other item as before. The patch now draws C1 at 20 um a side against 44 um, and the loop bench reads 24.2 to 25.6 deg with it at tt, ss_cold and ff_hot, against 45.

**Steps at the slow and fast corners.** On the current time path (commit b9bc545), the steps bench reads no reversal and no missing code at ss_cold and at ff_hot, as at tt. Code 0 is 0.50 LSB wide at ss_cold and 1.50 LSB at ff_hot, against 1.00 at tt, so the zero crossing moves by half an LSB with the corner, and every other code within 5 of zero is 0.75 to 1.25 LSB wide. The sweep took 551,694 and 423,223 timepoints and 3,616 and 2,776 s of analysis (`signoff sim benches/chain.toml steps --corner ss_cold,ff_hot`).

**Mismatch after the amplifier change.** The eight mismatch samples of the inaccuracy bench at tt (commit 97cdf90) read -6.44, -5.46, +1.08, -5.49, -3.56, -6.38, +3.30 and -2.57 C untrimmed at 27 C, take codes 99, 94, 58, 94, 83, 99, 46 and 78, and then read +0.68, +1.29, +1.18, +1.86, +0.90, +0.41, +2.21 and +1.36 C at -40 C and +0.51, -0.19, +0.17, -0.98, -0.20, +0.55, +2.03 and +1.38 C at 125 C, all within 3 C. Samples 1 to 4 ran as `signoff sim benches/chain.toml inaccuracy --corner tt --samples 4`, and samples 5 to 8 by running `benches/inaccuracy.py` by hand with that run's header at seeds 5 to 8, which is how signoff numbers its samples. On the schematics of commit 8b3a6db, with the earlier amplifier, the first sample read +10.53 C at 27 C, beyond the trim range, and the second +8.62 C after the trim. The errors after the trim lean positive at -40 C (mean +1.2 C), and the 1.5 C stretch row misses on two samples.

**Logic bench.** `benches/logic/model_tb.sv` runs the RTL around the model in Icarus: wake readings at -40, 27 and 125 C, start-pulse readings (one at trim_in 40), a search for the ideal 27 C mu and readings held at its code, a second search, en falling in the S conversion, time-outs with either comparator stuck, and a clean reading after them. Every reading is checked against the counts that the model's own times give, within one, and no logic or model output may ever be unknown. On commit d79cf16 it makes 724 checks over 14 readings and 2 searches with no failure; the planted fault search_sign (the search's comparison reversed) is caught.

## Crossed corners

Four corners that the locked ones do not cover split slow from cold and fast from hot, and the passives from the transistors: ss_cold_high (ss, 1.98 V, -40 C, passives high), ff_hot_low (ff, 1.62 V, 125 C, passives low), ff_rc_high (ff, 1.98 V, 125 C, passives high) and ss_rc_low (ss, 1.62 V, -40 C, passives low), in `benches/crossed.toml` (`make crossed`). On the first run (commit 471e40a) the S-mode switch to E and the ramp's top failed there and were mended (above). The ramp source and comparator have not changed since commit 8d78c38, whose `vtc_tb` and `ramp_loop_tb` figures at these corners are given above, and `time_tb` reads no runt and no code fault at all seven corners on commit 0ef05f6 ("Counted runt as the window closes"). The front end, the loop and the amplifier were run again on the schematics of commit 97cdf90, and the whole chain once at each of the two corners that split process from supply and temperature:

| Figure | ss_cold_high | ss_rc_low | ff_hot_low | ff_rc_high |
|---|---|---|---|---|
| Bias start-up, us (`startup`) | 0.685 | 0.613 | 0.644 | 0.755 |
| PTAT loop start-up, us (`startup`) | 7.67 | 6.71 | 4.08 | 4.47 |
| Phase margin, deg (`loop`) | 55.1 | 56.4 | 61.0 | 62.1 |
| Amplifier offset at 0.6 V / at the range's common mode, mV (`amp_offset_tb`) | +0.09 / +0.16 | +0.06 / +0.43 | -0.66 / -0.78 | -0.61 / -0.73 |
| a at code 64, X / S (`frontend_tb`) | 10.66 / 10.50 | 10.66 / 10.48 | 10.30 / 10.14 | 10.35 / 10.23 |
| Switch to ground (X) / to E (S), ohm | 192 / 104 | 225 / 273 | 278 / 85 | 244 / 64 |
| Loop error at code 64, uV | -220 | -217 | +569 | +500 |
| DAC step, % of a / smallest carry, mean steps, at the corner's temperature | 0.127 / -7.03 | 0.122 / -4.94 | 0.085 / +0.29 | 0.079 / +0.22 |
| Powered-down supply current, nA (`startup`) | 4.1 | 4.3 | 550 | 971 |
| Whole-chain reading (`reading`) | stopped at 0.25 us | not run | Z 4, X 215, S 1199, -0.01 C, 0.297 C a code | not run |

Three things failed. The trim DAC is not monotonic at -40 C at the slow crossings: code 64 gives a smaller a than code 63 by 7.0 and 4.9 mean steps. The trim is made at 27 C, where the row trim_dac_monotonic holds at every locked corner, so the search is not touched, but a trimmed code near a carry moves a by several steps more at -40 C than the mean step predicts (design review F2, not mended). The whole-chain reading at ss_cold_high and -40 C stopped at 0.25 us, during the supply ramp, when ngspice stepped back to a time before the one that the Icarus shim of d_cosim had already reached ("time reversal ... in Icarus Shim VPI"). That is a fault of the bench's co-simulation, not of the circuit, and it stays on the pending list. The powered-down current reaches 0.55 to 0.97 uA at ff and 125 C, through lvt leakage, where the specification's 50 nA holds at 27 C and tt only (3.9 nA in the power bench's chain deck). The reading at ff_hot_low and 125 C is within 0.02 C (`signoff sim benches/crossed.toml reading --corner ff_hot_low --at temp=125` on commit 97cdf90, 56,978 timepoints).
