* read_snm: read-0 static noise margin of one wacell (design review: WL = VDD, BL held at VDD, WAZ = VDD)
* The butterfly is taken from the very instance under test, so both curves carry the same mismatch
* sample: a stiff test source forces Q (curve A: QZ against Q) and then QZ (curve B: Q against QZ)
* through a resistor that is switched between 1 mOhm and 1 TOhm by alter. These sources are the
* measurement's probes, not part of the IP. measure/post.py turns the curves into snm_mv.
XC bl wl waz 0 vdd 0 wacell
Vdd vdd 0 {vdd}
* read condition: WL at VDD from the supply rail, BL clamped at VDD (worst case: the precharged line
* never droops), assist off (WAZ = VDD)
Rbl bl vdd 1e-3
Rwl wl vdd 1e-3
Rwaz waz vdd 1e-3
Vq fq 0 0
Rq fq xc.q 1e-3
Vqz fqz 0 0
Rqz fqz xc.qz 1e12
.control
set num_threads=1
set wr_singlescale
* the supply comes from the corner: read it once, keep it in global variables across plots
op
let vs = v(vdd)
let st = vs/200
set vmax = $&vs
set vstep = $&st
dc Vq 0 $vmax $vstep
wrdata snm_a.txt v(xc.qz)
alter Rq 1e12
alter Rqz 1e-3
dc Vqz 0 $vmax $vstep
wrdata snm_b.txt v(xc.q)
echo "read_snm curves written at vdd = $vmax"
rusage totalcputime
.endc
.end
