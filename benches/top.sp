* dowref top: the whole circuit with the test controller (RTL through d_cosim)
* AVDD up in 10 us, DVDD from 20 to 25 us, RST_N low until 40 us; stimulus
* tests/cases/top_stim.vec (tests/cases/gen_top_stim.py): a wrong key at 50 us, then
* the key with modes 01 (load at 73.5 us), 10 (103.5), 11 (143.5), 10 (173.5), 00 (213.5),
* 10 (243.5).
* mode_errors counts wrong responses:
*   normal, 48 us: IOUT 6.5 to 14 uA, ATEST under 0.5 uA; that IOUT is Inorm
*   after the wrong key, 68 us: IOUT within 2 % of Inorm, ATEST off
*   01, 95 us: AVDD current under 1 uA
*   10, 135 us (a restart from power-down): IOUT 6.5 to 14 uA, ATEST within 10 %
*   11, 165 us: IOUT and ATEST under 0.5 uA (tsel stands with fs)
*   10, 193.5 us (20 us after the load): IOUT within 5 % of Inorm, ATEST within 10 %
*   00, 235 us: IOUT within 5 % of Inorm, ATEST off
*   10 from 00, 243.5 to 270 us: IOUT within 1 % of its mean over 238 to 243.5 us
*   (iout_sag_10_pct, its largest deviation), and ATEST within 10 % of IOUT at 265 us
* Printed, not counted: ATEST's current in normal mode (atest_off_na); the peak entering
* power-down over the current before it.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd  0 pwl(0 0 10u {vdd})
Vd   dvdd  0 pwl(0 0 20u 0 25u {dvdd})
Vio  iout  nm 0
* next stage: the input diode of an NMOS mirror. W/L 0.5 puts VGS near 0.55 V at
* 10 uA (0.557 V tt 27 C; 0.578 ss -40 C, 0.638 ss 125 C, 0.551 ff 125 C); L 4u
* for the matching of its copies
XMd  nm    nm 0 0 sg13_lv_nmos w=2u l=4u ng=1
Vat  atest 0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
* controller: Icarus runs the RTL; d_cosim puts the first node of a vector on the
* port's MSB, so din = {rst_n, tdi, tck} and dout = {fs, tsel, pd}
.model tmode d_cosim simulation="ivlng" sim_args=["$ROOT/build/dowref_tmode.vvp"]
.model stim  d_source input_file="$ROOT/tests/cases/top_stim.vec"
.model d2a   dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
astim [rst_n tdi tck] stim
adut  [rst_n tdi tck] [fs tsel pd] tmode
ad2a  [fs tsel pd] [fsn tseln pdn] d2a
* the flip-flops' outputs swing on DVDD; PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Bfs  fs_in   0 v = v(fsn) * v(dvdd)
Bts  tsel_in 0 v = v(tseln) * v(dvdd)
Bpd  pd_in   0 v = v(pdn) * v(dvdd)
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
.control
save i(Va) i(Vio) i(Vat) v(fs_d) v(tsel_d) v(pd_d)
tran 20n 270u uic
meas tran io_n  avg i(Vio) from=46u  to=49u
meas tran ia_n  avg i(Vat) from=46u  to=49u
meas tran io_w  avg i(Vio) from=66u  to=69u
meas tran ia_w  avg i(Vat) from=66u  to=69u
meas tran idd_p avg i(Va)  from=92u  to=98u
meas tran io_r  avg i(Vio) from=132u to=135u
meas tran ia_r  avg i(Vat) from=132u to=135u
meas tran io_f  avg i(Vio) from=162u to=165u
meas tran ia_f  avg i(Vat) from=162u to=165u
meas tran io_s  find i(Vio) at=193.5u
meas tran ia_s  find i(Vat) at=193.5u
meas tran io_0  avg i(Vio) from=232u to=235u
meas tran pk_start max i(Vio) from=0 to=46u
meas tran pk_pd    max i(Vio) from=103.5u to=133u
meas tran pk_fs    max i(Vio) from=173.5u to=193u
meas tran ia_0  avg i(Vat) from=232u to=235u
meas tran pk_pde   max i(Vio) from=73.5u to=75u
meas tran io_b  avg i(Vio) from=238u to=243.5u
meas tran io_hi max i(Vio) from=243.5u to=270u
meas tran io_lo min i(Vio) from=243.5u to=270u
meas tran io_t  avg i(Vio) from=265u to=270u
meas tran ia_t  avg i(Vat) from=265u to=270u
let nerr = 0
if (io_n < 6.5e-6) or (io_n > 14e-6)
  echo "normal: IOUT out of 6.5 to 14 uA"
  let nerr = nerr + 1
end
if abs(ia_n) > 0.5e-6
  echo "normal: ATEST on"
  let nerr = nerr + 1
end
if abs(io_w - io_n) > 0.02 * io_n
  echo "wrong key: IOUT moved"
  let nerr = nerr + 1
end
if abs(ia_w) > 0.5e-6
  echo "wrong key: ATEST on"
  let nerr = nerr + 1
end
if -idd_p > 1e-6
  echo "mode 01: AVDD current not below 1 uA"
  let nerr = nerr + 1
end
if (io_r < 6.5e-6) or (io_r > 14e-6)
  echo "mode 10: IOUT out of 6.5 to 14 uA"
  let nerr = nerr + 1
end
if abs(ia_r - io_r) > 0.1 * io_r
  echo "mode 10: ATEST not within 10 % of IOUT"
  let nerr = nerr + 1
end
if abs(io_f) > 0.5e-6
  echo "mode 11: IOUT not below 0.5 uA"
  let nerr = nerr + 1
end
if abs(ia_f) > 0.5e-6
  echo "mode 11: ATEST not below 0.5 uA (the loop was not held dead)"
  let nerr = nerr + 1
end
if abs(io_s - io_n) > 0.05 * io_n
  echo "restart after 11: IOUT not within 5 % of Inorm 20 us after the load of 10"
  let nerr = nerr + 1
end
if abs(ia_s - io_s) > 0.1 * io_s
  echo "restart after 11: ATEST not within 10 % of IOUT"
  let nerr = nerr + 1
end
if abs(io_0 - io_n) > 0.05 * io_n
  echo "mode 00: IOUT not within 5 % of Inorm"
  let nerr = nerr + 1
end
if abs(ia_0) > 0.5e-6
  echo "mode 00: ATEST on"
  let nerr = nerr + 1
end
if abs(ia_t - io_t) > 0.1 * io_t
  echo "10 from 00: ATEST not within 10 % of IOUT (no load of 10)"
  let nerr = nerr + 1
end
if (io_hi - io_b > 0.01 * io_b) or (io_b - io_lo > 0.01 * io_b)
  echo "10 from 00: IOUT moved more than 1 % while ATEST was switched on"
  let nerr = nerr + 1
end
let v1 = io_n * 1e6
let v2 = ia_n * 1e6
let v3 = io_w * 1e6
let v4 = ia_w * 1e6
let v5 = -idd_p * 1e9
let v6 = io_r * 1e6
let v7 = ia_r * 1e6
let v8 = io_f * 1e9
let v9 = ia_f * 1e9
let v10 = io_s * 1e6
let v11 = ia_s * 1e6
let v12 = io_0 * 1e6
let v13 = ia_0 * 1e6
echo "normal_iout_ua = $&v1"
echo "normal_iatest_ua = $&v2"
echo "wrongkey_iout_ua = $&v3"
echo "wrongkey_iatest_ua = $&v4"
echo "pd_iavdd_na = $&v5"
echo "route_iout_ua = $&v6"
echo "route_iatest_ua = $&v7"
echo "fs_iout_na = $&v8"
echo "fs_iatest_na = $&v9"
echo "restart_iout_ua = $&v10"
echo "restart_iatest_ua = $&v11"
echo "normal2_iout_ua = $&v12"
echo "normal2_iatest_ua = $&v13"
let v14 = ia_n * 1e9
let v15 = io_t * 1e6
let v16 = ia_t * 1e6
echo "atest_off_na = $&v14"
echo "route2_iout_ua = $&v15"
echo "route2_iatest_ua = $&v16"
let sag = (io_hi - io_b) / io_b * 100
if io_b - io_lo > io_hi - io_b
  let sag = (io_b - io_lo) / io_b * 100
end
echo "iout_sag_10_pct = $&sag"
let r1 = pk_start / io_n
let r2 = pk_pd / io_n
let r3 = pk_fs / io_n
echo "peak_over_final_start = $&r1"
echo "peak_over_final_after_pd = $&r2"
echo "peak_over_final_after_fs = $&r3"
let r4 = pk_pde / io_w
echo "peak_entering_pd = $&r4"
let tlast = time[length(time) - 1]
if tlast < 269.9e-6
  echo "transient ended at $&tlast s, short of 270 us (no figure)"
else
  echo "mode_errors = $&nerr"
end
.endc
.end
