* hold_drv: hold data retention voltage of one wacell (design review: WL = 0, WAZ = VDD, BL at the
* worse of 0 and VDD for each stored state). For each supply of the sweep the hold butterfly is taken
* twice, with BL at 0 and at VDD, from the very instance under test (one mismatch sample throughout):
* a stiff test source forces Q (curve A) and then QZ (curve B) through a resistor switched between
* 1 mOhm and 1 TOhm by alter. These sources are the measurement's probes, not part of the IP.
* measure/post.py takes the smallest lobe at each supply and finds where it reaches zero: drv_v.
* The sweep ignores the corner's supply: the retention voltage is found below it.
XC bl 0 vdd 0 vdd 0 wacell
Vdd vdd 0 {vdd}
Rbl0 bl 0 1e-3
Rbl1 bl vdd 1e12
Vq fq 0 0
Rq fq xc.q 1e-3
Vqz fqz 0 0
Rqz fqz xc.qz 1e12
.control
set num_threads=1
* supplies in mV: from well below any retention (no lobe) to above the 0.6 V limit
foreach mv 50 75 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500 550 600 650 700 800
  let vs = $mv/1000
  let st = vs/100
  set vmax = $&vs
  set vstep = $&st
  alter Vdd = $vmax
  * bitline at 0
  alter Rbl0 1e-3
  alter Rbl1 1e12
  alter Rq 1e-3
  alter Rqz 1e12
  dc Vq 0 $vmax $vstep
  wrdata hold_bl0_a_{$mv}mv.txt v(xc.qz)
  alter Rq 1e12
  alter Rqz 1e-3
  dc Vqz 0 $vmax $vstep
  wrdata hold_bl0_b_{$mv}mv.txt v(xc.q)
  * bitline at VDD
  alter Rbl0 1e12
  alter Rbl1 1e-3
  alter Rq 1e-3
  alter Rqz 1e12
  dc Vq 0 $vmax $vstep
  wrdata hold_bl1_a_{$mv}mv.txt v(xc.qz)
  alter Rq 1e12
  alter Rqz 1e-3
  dc Vqz 0 $vmax $vstep
  wrdata hold_bl1_b_{$mv}mv.txt v(xc.q)
end
echo "hold_drv curves written"
rusage totalcputime
.endc
.end
