Time path block testbench

* split block and bench supplies
Vdut vdut 0 {vdd}
Vbench vbench 0 {vdd}
Iib ib 0 0.25u

* drive six conversions, 150 ns apart
* Conversions are zero, +20, -20, +1, -1 and +60 ns. rst rises before the inputs fall,
* because ctoi also gives a Tcom pulse on the falling edges and rst must mask it.
Vtinp tinp_s 0 pwl(0 0 90n 0 90.1n {vdd} 170n {vdd} 170.1n 0
+ 260n 0 260.1n {vdd} 320n {vdd} 320.1n 0
+ 390n 0 390.1n {vdd} 470n {vdd} 470.1n 0
+ 541n 0 541.1n {vdd} 620n {vdd} 620.1n 0
+ 690n 0 690.1n {vdd} 770n {vdd} 770.1n 0
+ 900n 0 900.1n {vdd} 960n {vdd} 960.1n 0)
Vtinn tinn_s 0 pwl(0 0 90n 0 90.1n {vdd} 170n {vdd} 170.1n 0
+ 240n 0 240.1n {vdd} 320n {vdd} 320.1n 0
+ 410n 0 410.1n {vdd} 470n {vdd} 470.1n 0
+ 540n 0 540.1n {vdd} 620n {vdd} 620.1n 0
+ 691n 0 691.1n {vdd} 770n {vdd} 770.1n 0
+ 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0)
Vrst rst_s 0 pwl(0 {vdd} 70n {vdd} 70.1n 0
+ 165n 0 165.1n {vdd} 220n {vdd} 220.1n 0
+ 315n 0 315.1n {vdd} 370n {vdd} 370.1n 0
+ 465n 0 465.1n {vdd} 520n {vdd} 520.1n 0
+ 615n 0 615.1n {vdd} 670n {vdd} 670.1n 0
+ 765n 0 765.1n {vdd} 820n {vdd} 820.1n 0
+ 955n 0 955.1n {vdd} 1010n {vdd} 1010.1n 0)
Vzero zero_s 0 pwl(0 {vdd} 185n {vdd} 185.1n 0)

* buffer the logic inputs
xbtinp tinp_s 0 0 vbench vbench tinp sky130_fd_sc_hd__buf_2
xbtinn tinn_s 0 0 vbench vbench tinn sky130_fd_sc_hd__buf_2
xbrst rst_s 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
xbzero zero_s 0 0 vbench vbench zero sky130_fd_sc_hd__buf_2

* place the blocks
xgro ring_en rst ib vbn vbp ring_clk vdut 0 gro
xctoi tinp tinn zero vbn vbp en vdut 0 ctoi
xtcomp tinp tinn rst sign vdut 0 tcomp

* model count enable and prescaler
xrstb rst 0 0 vbench vbench rst_b sky130_fd_sc_hd__inv_1
xcount ring_clk en rst_b 0 0 vbench vbench count_en sky130_fd_sc_hd__dfrtp_1
xor en count_en 0 0 vbench vbench ring_en sky130_fd_sc_hd__or2_1
xpre ring_clk pre_b rst_b 0 0 vbench vbench pre sky130_fd_sc_hd__dfrtp_1
xpreb pre 0 0 vbench vbench pre_b sky130_fd_sc_hd__inv_1
xsign sign 0 0 vbench vbench sign_b sky130_fd_sc_hd__inv_1

.control
save v(ring_clk) v(count_en) v(en) v(sign) v(vdut) i(vdut)
tran 50p 1100n

let half = v(vdut)[0] / 2
echo "bench: simulated 1100 ns, threshold $&half V"

* measure the ring period
meas tran ring_a when v(ring_clk)=$&half rise=2 td=240n
meas tran ring_b when v(ring_clk)=$&half rise=8 td=240n
let period = (ring_b - ring_a) / 6
let period_ns = period * 1e9
echo "period_ns = $&period_ns"

* measure enable widths
meas tran z_rise when v(en)=$&half rise=1 td=80n
meas tran z_fall when v(en)=$&half fall=1 td=80n
meas tran p20_rise when v(en)=$&half rise=1 td=230n
meas tran p20_fall when v(en)=$&half fall=1 td=230n
meas tran m20_rise when v(en)=$&half rise=1 td=380n
meas tran m20_fall when v(en)=$&half fall=1 td=380n
meas tran p1_rise when v(en)=$&half rise=1 td=530n
meas tran p1_fall when v(en)=$&half fall=1 td=530n
meas tran m1_rise when v(en)=$&half rise=1 td=680n
meas tran m1_fall when v(en)=$&half fall=1 td=680n
let tcom_ns = (z_fall - z_rise) * 1e9
let en_width_p20_ns = (p20_fall - p20_rise) * 1e9
let en_width_m20_ns = (m20_fall - m20_rise) * 1e9
let en_width_p1_ns = (p1_fall - p1_rise) * 1e9
let en_width_m1_ns = (m1_fall - m1_rise) * 1e9
echo "tcom_ns = $&tcom_ns"
echo "en_width_p20_ns = $&en_width_p20_ns"
echo "en_width_m20_ns = $&en_width_m20_ns"
echo "en_width_p1_ns = $&en_width_p1_ns"
echo "en_width_m1_ns = $&en_width_m1_ns"

* derive the offset in periods
* The restart phase is one period less the delay to the first edge, so floor(n_offset) is the zero count.
meas tran z_first when v(ring_clk)=$&half rise=1 td=80n
let first = z_first - z_rise
let n_offset = 1 + (z_fall - z_rise - first) / period
let first_ns = first * 1e9
echo "bench: first ring_clk edge $&first_ns ns after en"
echo "n_offset = $&n_offset"

* count edges while count_en is high
let clk = v(ring_clk) gt half
let cnt = v(count_en) gt half
let last = length(clk) - 1
let before = last - 1
let rising = (clk[1,$&last] - clk[0,$&before]) gt 0.5
let counted = rising * cnt[1,$&last]
let tafter = time[1,$&last]
let hits = counted * (tafter gt 70n) * (tafter lt 220n)
let edges_z = mean(hits) * length(hits)
let hits = counted * (tafter gt 220n) * (tafter lt 370n)
let edges_p20 = mean(hits) * length(hits)
let hits = counted * (tafter gt 370n) * (tafter lt 520n)
let edges_m20 = mean(hits) * length(hits)
let hits = counted * (tafter gt 520n) * (tafter lt 670n)
let edges_p1 = mean(hits) * length(hits)
let hits = counted * (tafter gt 670n) * (tafter lt 820n)
let edges_m1 = mean(hits) * length(hits)
echo "edges_z = $&edges_z"
echo "edges_p20 = $&edges_p20"
echo "edges_m20 = $&edges_m20"
echo "edges_p1 = $&edges_p1"
echo "edges_m1 = $&edges_m1"

* read the decisions
* A level between 20 and 80 % of the supply reads as 0.5, so an unresolved decision fails.
meas tran s_z find v(sign) at=160n
meas tran s_p20 find v(sign) at=310n
meas tran s_m20 find v(sign) at=460n
meas tran s_p1 find v(sign) at=610n
meas tran s_m1 find v(sign) at=760n
let sign_z = (s_z gt 1.6 * half) + 0.5 * (s_z gt 0.4 * half) * (s_z lt 1.6 * half)
let sign_p20 = (s_p20 gt 1.6 * half) + 0.5 * (s_p20 gt 0.4 * half) * (s_p20 lt 1.6 * half)
let sign_m20 = (s_m20 gt 1.6 * half) + 0.5 * (s_m20 gt 0.4 * half) * (s_m20 lt 1.6 * half)
let sign_p1 = (s_p1 gt 1.6 * half) + 0.5 * (s_p1 gt 0.4 * half) * (s_p1 lt 1.6 * half)
let sign_m1 = (s_m1 gt 1.6 * half) + 0.5 * (s_m1 gt 0.4 * half) * (s_m1 lt 1.6 * half)
echo "sign_z = $&sign_z"
echo "sign_p20 = $&sign_p20"
echo "sign_m20 = $&sign_m20"
echo "sign_p1 = $&sign_p1"
echo "sign_m1 = $&sign_m1"

* measure block supply current
* The ring current is taken in the +60 ns conversion once both delay lines have settled.
meas tran run_a when v(ring_clk)=$&half rise=1 td=865n
meas tran run_b when v(ring_clk)=$&half rise=7 td=865n
meas tran i_ring avg i(vdut) from=run_a to=run_b
meas tran i_idle avg i(vdut) from=1020n to=1100n
let ring_ua = -i_ring * 1e6
let idle_ua = -i_idle * 1e6
echo "ring_ua = $&ring_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
