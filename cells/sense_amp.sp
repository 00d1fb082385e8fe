* sense_amp: single-ended clocked sense latch for one plumram bitline.
* Ports: BL SAE Q VDD VSS. IHP SG13G2, sg13_lv devices.
* While SAE is low nothing in this block conducts from VDD to VSS whatever level BL floats
* at: the input stage is cut at both ends, and the Q latch is a closed CMOS loop.
* At SAE rising the input stage (a clocked inverter with its own switching threshold, about
* VDD/2) drives node x = NOT BL, the transmission gate passes x to y and Q = NOT y = BL.
* When SAE falls the transmission gate opens and the feedback inverter closes the loop on y:
* Q holds until the next SAE. WL falls right after SAE rises, so BL is frozen while SAE is
* high and the latch's transparent phase adds nothing that the rising edge did not see.
.subckt sense_amp BL SAE Q VDD VSS
* local SAE inverter (drives the header, the transmission gate and the feedback's enable)
xsin saeb SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsip saeb SAE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* ---- input stage (cells/replica.sp copies this group as its detector) -----------------
* Clocked inverter on BL: header (gate saeb) and foot (gate SAE) cut it while SAE is low.
* Input pair at L = 0.25 um: lower Vth spread than minimum L (sigma about 7 mV for the nMOS)
* and a trip near VDD/2 (0.48 VDD at tt, 0.49 at ss_hot) with the pMOS 3.3x the nMOS width (pMOS in series with a wide
* header, nMOS above a wide foot). Small gates: the pair adds under 2 fF to BL.
xsh  sh   saeb VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
xsp  x    BL   sh  VDD sg13_lv_pmos w=2.0u l=0.25u ng=1
xsn  x    BL   sf  VSS sg13_lv_nmos w=0.6u l=0.25u ng=1
xsf  sf   SAE  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* ---- end of input stage ---------------------------------------------------------------
* transmission gate x -> y, conducting while SAE is high
xtn  y    SAE  x   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp  y    saeb x   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* output inverter y -> Q: drives a kit flip-flop D input and about 10 fF of wire
xon  Q    y    VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xop  Q    y    VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
* feedback clocked inverter Q -> y, enabled while SAE is low (holds Q); minimum width,
* long pMOS: weak, so the input stage wins at once when the gate opens
xfp1 fa   Q    VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xfp2 y    SAE  fa  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xfn2 y    saeb fb  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfn1 fb   Q    VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends sense_amp
