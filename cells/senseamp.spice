.subckt senseamp BL BLN SAE RST_N DOUT VDD VSS
* StrongARM latch: DOUT = 1 when BL > BLN at SAE's rise; SAE low resets it and the output
* latch holds DOUT. Matched devices are separate instances (one mismatch draw each)

* tail: 6 um; 10 um saved 14 ps but slowed the SAE edge of 16 columns by 60 ps
XMT   TAIL SAE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
* input pair: 4 x 0.3 um, 3.6 mV threshold sigma a device
XMIA  XA BL  TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1
XMIB  XB BLN TAIL VSS sg13_lv_nmos w=4u l=0.3u ng=1
* XA, XB capacitors (MOS gates, ~30 fF): keep the input pair in saturation longer, which halves
* the latch NMOS's weight in the offset for 36 ps of decision
XCXA  VSS XA VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XCXB  VSS XB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* cross-coupled NMOS: 0.3 um long, 4.1 mV a device
XMNA  SA SB XA VSS sg13_lv_nmos w=3u l=0.3u ng=1
XMNB  SB SA XB VSS sg13_lv_nmos w=3u l=0.3u ng=1
* cross-coupled PMOS: weaker than the NMOS pair; a stronger pair was slower
XMPA  SA SB VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMPB  SB SA VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
* reset while SAE is low: outputs and pair drains to VDD
XMRSA SA SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRSB SB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXA XA SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXB XB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* first inverters, equal loads on SA and SB: 4/1 puts the switching point high, so the winner
* fires early and the loser's common-mode dip stays below the next gates' thresholds
XIAP  SAB SA VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIAN  SAB SA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIBP  SBB SB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIBN  SBB SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* second inverters: SBD is SAD's twin so that SAB and SBB see one load
XJAP  SAD SAB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XJAN  SAD SAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XJBP  SBD SBB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XJBN  SBD SBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* dummies: SAB carries XON's gate, SBD carries XOP's
XDAN  VSS SAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDBP  VDD SBD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1

* output latch: set by XOP (SAD low), cleared by XON (SBB high); one side decides per read
XOP   DOUT SAD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XON   DOUT SBB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* keeper: long and narrow so that XOP, XON and XRN overpower it
XKIP  DK DOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKIN  DK DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKP   DOUT DK VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XKN   DOUT DK VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1
* reset: RST_N low clears DOUT
XRIP  RST RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRIN  RST RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRN   DOUT RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends senseamp
