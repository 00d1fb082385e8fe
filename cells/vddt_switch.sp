* vddt_switch: the self-test controller's supply switch and power-good
* Ports: TM VDDT VDDT_OK VDD VSS. VDDT follows TM; VDDT_OK = TM and TM delayed past VDDT's ramp
* (architecture Revision 3, design review R16). Always-on: every device here is on VDD.
.subckt vddt_switch TM VDDT VDDT_OK VDD VSS
* gate drive
* inv_1: the header's gate in about 0.2 ns, which also softens VDDT's inrush
xinv tmb TM VDD VSS sg13g2_inv_1
* header
* sg13_lv_pmos, two of 10/0.3 um: VDDT ramps to 95% in 4.8 to 6.9 ns and the March's clock edges
* pull it down by 73 to 96 mV with the decoupling below (bist_power_up at tt, ss_hot, ff_hot);
* off, 0.14 nA at tt and 46 nA at ff_hot (kit-and-tools figures), a third of minimum L's for the
* same on-current. The kit's hv pMOS would leak a fifth of that but needs four times the width
xh1 VDDT tmb VDD VDD sg13_lv_pmos w=10u l=0.3u ng=10
xh2 VDDT tmb VDD VDD sg13_lv_pmos w=10u l=0.3u ng=10
* decoupling
* two nMOS gates of 100 um2 on VDDT (about 2 pF): carry the controller's clock-edge charge; VDDT
* is off with TM = 0, so they cost no standby current
xc1 VSS VDDT VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xc2 VSS VDDT VSS VSS sg13_lv_nmos w=10u l=10u ng=1
* power-good delay
* mp: starved pull-up of x, long L: VDDT_OK 17.6 to 31.3 ns after TM (tt, ss_hot, ff_hot), 3.0 to
* 4.6 times VDDT's ramp (3.0 at ss_cold, 45 ns of the same deck); off with TM = 0
xmp x tmb VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1
* mn: resets x at once when TM falls
xmn x tmb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* mc: the delay's capacitor, nMOS gate on x
xmc VSS x VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* buf_1 squares x's slow edge; and2: VDDT_OK falls with TM at once
xbuf xd x VDD VSS sg13g2_buf_1
xok VDDT_OK TM xd VDD VSS sg13g2_and2_1
.ends vddt_switch
