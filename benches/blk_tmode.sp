dowref_tmode block bench: the test-mode controller alone, through d_cosim
* Stimulus: tests/cases/tmode_smoke.vec (schedule in its header). Run from the
* project root after `make tmode-vvp`:  ngspice -b benches/blk_tmode.sp
* The outputs go to analog through a DAC bridge each, weighted so that one node
* carries the mode code: v(code) = 4 fs + 2 tsel + pd (in volts). Each check
* samples it mid-period, away from TCK edges.

* controller: Icarus (ivlng) runs build/dowref_tmode.vvp; d_cosim puts the first
* node of a vector on the port's MSB, so din = {rst_n, tdi, tck}, dout = {fs, tsel, pd}
.model tmode d_cosim simulation="ivlng" sim_args=["build/dowref_tmode.vvp"]
.model stim  d_source input_file="tests/cases/tmode_smoke.vec"
.model d2a_fs   dac_bridge out_low=0 out_high=4 out_undef=0.5 t_rise=1n t_fall=1n
.model d2a_tsel dac_bridge out_low=0 out_high=2 out_undef=0.5 t_rise=1n t_fall=1n
.model d2a_pd   dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

astim [rst_n tdi tck] stim
adut  [rst_n tdi tck] [fs tsel pd] tmode
afs   [fs]   [vfs]   d2a_fs
atsel [tsel] [vtsel] d2a_tsel
apd   [pd]   [vpd]   d2a_pd
bcode code 0 v=v(vfs)+v(vtsel)+v(vpd)
rcode code 0 1meg

.control
set num_threads=1
tran 10n 45.5u

* check: name, time, expected code (4 fs + 2 tsel + pd)
set names = ( reset seventeen pd route fs wrongkey release arst partial fs2 short reset2 syncedges )
compose tchk values 0.5u 5.3u 6.0u 11.0u 16.0u 21.0u 26.0u 27.5u 30.9u 34.8u 38.6u 39.5u 45.0u
compose echk values 0    0    1    2     6     6     2     0     0     6     6     0     0

let k = 0
let nerr = 0
let nfail = 0
foreach nm $names
  let tk = tchk[k]
  let ek = echk[k]
  let chk_$nm = -100
  meas tran chk_$nm find v(code) at=$&tk
  let got = chk_$nm
  if got < -50
    echo "check $nm: measure failed"
    let nfail = nfail + 1
  else
    if abs(got - ek) > 0.25
      echo "check $nm: code $&got, expected $&ek"
      let nerr = nerr + 1
    end
  end
  let k = k + 1
end
echo "smoke_checks = $&k"
if nfail > 0
  echo "smoke_meas_failed = $&nfail"
else
  echo "smoke_errors = $&nerr"
end
.endc
.end
