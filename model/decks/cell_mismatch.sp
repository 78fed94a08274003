Voust model block: read current of 40 bitcells under mismatch, each stored value
* word line at VDD, both lines at VDDA: the current into the cell from the line it discharges
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vwl wl 0 {vdd}
vline line 0 {vdda}
xone1 vdda one1 wl vdda 0 bitcell
vm_one1 line one1 0
xzero1 zero1 vdda wl vdda 0 bitcell
vm_zero1 line zero1 0
.nodeset v(xone1.I1)={vdda} v(xone1.I2)=0 v(xone1.I3)={vdda} v(xone1.I4)=0 v(xone1.I5)={vdda} v(xone1.I6)=0
.nodeset v(xzero1.I1)=0 v(xzero1.I2)={vdda} v(xzero1.I3)=0 v(xzero1.I4)={vdda} v(xzero1.I5)=0 v(xzero1.I6)={vdda}
xone2 vdda one2 wl vdda 0 bitcell
vm_one2 line one2 0
xzero2 zero2 vdda wl vdda 0 bitcell
vm_zero2 line zero2 0
.nodeset v(xone2.I1)={vdda} v(xone2.I2)=0 v(xone2.I3)={vdda} v(xone2.I4)=0 v(xone2.I5)={vdda} v(xone2.I6)=0
.nodeset v(xzero2.I1)=0 v(xzero2.I2)={vdda} v(xzero2.I3)=0 v(xzero2.I4)={vdda} v(xzero2.I5)=0 v(xzero2.I6)={vdda}
xone3 vdda one3 wl vdda 0 bitcell
vm_one3 line one3 0
xzero3 zero3 vdda wl vdda 0 bitcell
vm_zero3 line zero3 0
.nodeset v(xone3.I1)={vdda} v(xone3.I2)=0 v(xone3.I3)={vdda} v(xone3.I4)=0 v(xone3.I5)={vdda} v(xone3.I6)=0
.nodeset v(xzero3.I1)=0 v(xzero3.I2)={vdda} v(xzero3.I3)=0 v(xzero3.I4)={vdda} v(xzero3.I5)=0 v(xzero3.I6)={vdda}
xone4 vdda one4 wl vdda 0 bitcell
vm_one4 line one4 0
xzero4 zero4 vdda wl vdda 0 bitcell
vm_zero4 line zero4 0
.nodeset v(xone4.I1)={vdda} v(xone4.I2)=0 v(xone4.I3)={vdda} v(xone4.I4)=0 v(xone4.I5)={vdda} v(xone4.I6)=0
.nodeset v(xzero4.I1)=0 v(xzero4.I2)={vdda} v(xzero4.I3)=0 v(xzero4.I4)={vdda} v(xzero4.I5)=0 v(xzero4.I6)={vdda}
xone5 vdda one5 wl vdda 0 bitcell
vm_one5 line one5 0
xzero5 zero5 vdda wl vdda 0 bitcell
vm_zero5 line zero5 0
.nodeset v(xone5.I1)={vdda} v(xone5.I2)=0 v(xone5.I3)={vdda} v(xone5.I4)=0 v(xone5.I5)={vdda} v(xone5.I6)=0
.nodeset v(xzero5.I1)=0 v(xzero5.I2)={vdda} v(xzero5.I3)=0 v(xzero5.I4)={vdda} v(xzero5.I5)=0 v(xzero5.I6)={vdda}
xone6 vdda one6 wl vdda 0 bitcell
vm_one6 line one6 0
xzero6 zero6 vdda wl vdda 0 bitcell
vm_zero6 line zero6 0
.nodeset v(xone6.I1)={vdda} v(xone6.I2)=0 v(xone6.I3)={vdda} v(xone6.I4)=0 v(xone6.I5)={vdda} v(xone6.I6)=0
.nodeset v(xzero6.I1)=0 v(xzero6.I2)={vdda} v(xzero6.I3)=0 v(xzero6.I4)={vdda} v(xzero6.I5)=0 v(xzero6.I6)={vdda}
xone7 vdda one7 wl vdda 0 bitcell
vm_one7 line one7 0
xzero7 zero7 vdda wl vdda 0 bitcell
vm_zero7 line zero7 0
.nodeset v(xone7.I1)={vdda} v(xone7.I2)=0 v(xone7.I3)={vdda} v(xone7.I4)=0 v(xone7.I5)={vdda} v(xone7.I6)=0
.nodeset v(xzero7.I1)=0 v(xzero7.I2)={vdda} v(xzero7.I3)=0 v(xzero7.I4)={vdda} v(xzero7.I5)=0 v(xzero7.I6)={vdda}
xone8 vdda one8 wl vdda 0 bitcell
vm_one8 line one8 0
xzero8 zero8 vdda wl vdda 0 bitcell
vm_zero8 line zero8 0
.nodeset v(xone8.I1)={vdda} v(xone8.I2)=0 v(xone8.I3)={vdda} v(xone8.I4)=0 v(xone8.I5)={vdda} v(xone8.I6)=0
.nodeset v(xzero8.I1)=0 v(xzero8.I2)={vdda} v(xzero8.I3)=0 v(xzero8.I4)={vdda} v(xzero8.I5)=0 v(xzero8.I6)={vdda}
xone9 vdda one9 wl vdda 0 bitcell
vm_one9 line one9 0
xzero9 zero9 vdda wl vdda 0 bitcell
vm_zero9 line zero9 0
.nodeset v(xone9.I1)={vdda} v(xone9.I2)=0 v(xone9.I3)={vdda} v(xone9.I4)=0 v(xone9.I5)={vdda} v(xone9.I6)=0
.nodeset v(xzero9.I1)=0 v(xzero9.I2)={vdda} v(xzero9.I3)=0 v(xzero9.I4)={vdda} v(xzero9.I5)=0 v(xzero9.I6)={vdda}
xone10 vdda one10 wl vdda 0 bitcell
vm_one10 line one10 0
xzero10 zero10 vdda wl vdda 0 bitcell
vm_zero10 line zero10 0
.nodeset v(xone10.I1)={vdda} v(xone10.I2)=0 v(xone10.I3)={vdda} v(xone10.I4)=0 v(xone10.I5)={vdda} v(xone10.I6)=0
.nodeset v(xzero10.I1)=0 v(xzero10.I2)={vdda} v(xzero10.I3)=0 v(xzero10.I4)={vdda} v(xzero10.I5)=0 v(xzero10.I6)={vdda}
xone11 vdda one11 wl vdda 0 bitcell
vm_one11 line one11 0
xzero11 zero11 vdda wl vdda 0 bitcell
vm_zero11 line zero11 0
.nodeset v(xone11.I1)={vdda} v(xone11.I2)=0 v(xone11.I3)={vdda} v(xone11.I4)=0 v(xone11.I5)={vdda} v(xone11.I6)=0
.nodeset v(xzero11.I1)=0 v(xzero11.I2)={vdda} v(xzero11.I3)=0 v(xzero11.I4)={vdda} v(xzero11.I5)=0 v(xzero11.I6)={vdda}
xone12 vdda one12 wl vdda 0 bitcell
vm_one12 line one12 0
xzero12 zero12 vdda wl vdda 0 bitcell
vm_zero12 line zero12 0
.nodeset v(xone12.I1)={vdda} v(xone12.I2)=0 v(xone12.I3)={vdda} v(xone12.I4)=0 v(xone12.I5)={vdda} v(xone12.I6)=0
.nodeset v(xzero12.I1)=0 v(xzero12.I2)={vdda} v(xzero12.I3)=0 v(xzero12.I4)={vdda} v(xzero12.I5)=0 v(xzero12.I6)={vdda}
xone13 vdda one13 wl vdda 0 bitcell
vm_one13 line one13 0
xzero13 zero13 vdda wl vdda 0 bitcell
vm_zero13 line zero13 0
.nodeset v(xone13.I1)={vdda} v(xone13.I2)=0 v(xone13.I3)={vdda} v(xone13.I4)=0 v(xone13.I5)={vdda} v(xone13.I6)=0
.nodeset v(xzero13.I1)=0 v(xzero13.I2)={vdda} v(xzero13.I3)=0 v(xzero13.I4)={vdda} v(xzero13.I5)=0 v(xzero13.I6)={vdda}
xone14 vdda one14 wl vdda 0 bitcell
vm_one14 line one14 0
xzero14 zero14 vdda wl vdda 0 bitcell
vm_zero14 line zero14 0
.nodeset v(xone14.I1)={vdda} v(xone14.I2)=0 v(xone14.I3)={vdda} v(xone14.I4)=0 v(xone14.I5)={vdda} v(xone14.I6)=0
.nodeset v(xzero14.I1)=0 v(xzero14.I2)={vdda} v(xzero14.I3)=0 v(xzero14.I4)={vdda} v(xzero14.I5)=0 v(xzero14.I6)={vdda}
xone15 vdda one15 wl vdda 0 bitcell
vm_one15 line one15 0
xzero15 zero15 vdda wl vdda 0 bitcell
vm_zero15 line zero15 0
.nodeset v(xone15.I1)={vdda} v(xone15.I2)=0 v(xone15.I3)={vdda} v(xone15.I4)=0 v(xone15.I5)={vdda} v(xone15.I6)=0
.nodeset v(xzero15.I1)=0 v(xzero15.I2)={vdda} v(xzero15.I3)=0 v(xzero15.I4)={vdda} v(xzero15.I5)=0 v(xzero15.I6)={vdda}
xone16 vdda one16 wl vdda 0 bitcell
vm_one16 line one16 0
xzero16 zero16 vdda wl vdda 0 bitcell
vm_zero16 line zero16 0
.nodeset v(xone16.I1)={vdda} v(xone16.I2)=0 v(xone16.I3)={vdda} v(xone16.I4)=0 v(xone16.I5)={vdda} v(xone16.I6)=0
.nodeset v(xzero16.I1)=0 v(xzero16.I2)={vdda} v(xzero16.I3)=0 v(xzero16.I4)={vdda} v(xzero16.I5)=0 v(xzero16.I6)={vdda}
xone17 vdda one17 wl vdda 0 bitcell
vm_one17 line one17 0
xzero17 zero17 vdda wl vdda 0 bitcell
vm_zero17 line zero17 0
.nodeset v(xone17.I1)={vdda} v(xone17.I2)=0 v(xone17.I3)={vdda} v(xone17.I4)=0 v(xone17.I5)={vdda} v(xone17.I6)=0
.nodeset v(xzero17.I1)=0 v(xzero17.I2)={vdda} v(xzero17.I3)=0 v(xzero17.I4)={vdda} v(xzero17.I5)=0 v(xzero17.I6)={vdda}
xone18 vdda one18 wl vdda 0 bitcell
vm_one18 line one18 0
xzero18 zero18 vdda wl vdda 0 bitcell
vm_zero18 line zero18 0
.nodeset v(xone18.I1)={vdda} v(xone18.I2)=0 v(xone18.I3)={vdda} v(xone18.I4)=0 v(xone18.I5)={vdda} v(xone18.I6)=0
.nodeset v(xzero18.I1)=0 v(xzero18.I2)={vdda} v(xzero18.I3)=0 v(xzero18.I4)={vdda} v(xzero18.I5)=0 v(xzero18.I6)={vdda}
xone19 vdda one19 wl vdda 0 bitcell
vm_one19 line one19 0
xzero19 zero19 vdda wl vdda 0 bitcell
vm_zero19 line zero19 0
.nodeset v(xone19.I1)={vdda} v(xone19.I2)=0 v(xone19.I3)={vdda} v(xone19.I4)=0 v(xone19.I5)={vdda} v(xone19.I6)=0
.nodeset v(xzero19.I1)=0 v(xzero19.I2)={vdda} v(xzero19.I3)=0 v(xzero19.I4)={vdda} v(xzero19.I5)=0 v(xzero19.I6)={vdda}
xone20 vdda one20 wl vdda 0 bitcell
vm_one20 line one20 0
xzero20 zero20 vdda wl vdda 0 bitcell
vm_zero20 line zero20 0
.nodeset v(xone20.I1)={vdda} v(xone20.I2)=0 v(xone20.I3)={vdda} v(xone20.I4)=0 v(xone20.I5)={vdda} v(xone20.I6)=0
.nodeset v(xzero20.I1)=0 v(xzero20.I2)={vdda} v(xzero20.I3)=0 v(xzero20.I4)={vdda} v(xzero20.I5)=0 v(xzero20.I6)={vdda}
xone21 vdda one21 wl vdda 0 bitcell
vm_one21 line one21 0
xzero21 zero21 vdda wl vdda 0 bitcell
vm_zero21 line zero21 0
.nodeset v(xone21.I1)={vdda} v(xone21.I2)=0 v(xone21.I3)={vdda} v(xone21.I4)=0 v(xone21.I5)={vdda} v(xone21.I6)=0
.nodeset v(xzero21.I1)=0 v(xzero21.I2)={vdda} v(xzero21.I3)=0 v(xzero21.I4)={vdda} v(xzero21.I5)=0 v(xzero21.I6)={vdda}
xone22 vdda one22 wl vdda 0 bitcell
vm_one22 line one22 0
xzero22 zero22 vdda wl vdda 0 bitcell
vm_zero22 line zero22 0
.nodeset v(xone22.I1)={vdda} v(xone22.I2)=0 v(xone22.I3)={vdda} v(xone22.I4)=0 v(xone22.I5)={vdda} v(xone22.I6)=0
.nodeset v(xzero22.I1)=0 v(xzero22.I2)={vdda} v(xzero22.I3)=0 v(xzero22.I4)={vdda} v(xzero22.I5)=0 v(xzero22.I6)={vdda}
xone23 vdda one23 wl vdda 0 bitcell
vm_one23 line one23 0
xzero23 zero23 vdda wl vdda 0 bitcell
vm_zero23 line zero23 0
.nodeset v(xone23.I1)={vdda} v(xone23.I2)=0 v(xone23.I3)={vdda} v(xone23.I4)=0 v(xone23.I5)={vdda} v(xone23.I6)=0
.nodeset v(xzero23.I1)=0 v(xzero23.I2)={vdda} v(xzero23.I3)=0 v(xzero23.I4)={vdda} v(xzero23.I5)=0 v(xzero23.I6)={vdda}
xone24 vdda one24 wl vdda 0 bitcell
vm_one24 line one24 0
xzero24 zero24 vdda wl vdda 0 bitcell
vm_zero24 line zero24 0
.nodeset v(xone24.I1)={vdda} v(xone24.I2)=0 v(xone24.I3)={vdda} v(xone24.I4)=0 v(xone24.I5)={vdda} v(xone24.I6)=0
.nodeset v(xzero24.I1)=0 v(xzero24.I2)={vdda} v(xzero24.I3)=0 v(xzero24.I4)={vdda} v(xzero24.I5)=0 v(xzero24.I6)={vdda}
xone25 vdda one25 wl vdda 0 bitcell
vm_one25 line one25 0
xzero25 zero25 vdda wl vdda 0 bitcell
vm_zero25 line zero25 0
.nodeset v(xone25.I1)={vdda} v(xone25.I2)=0 v(xone25.I3)={vdda} v(xone25.I4)=0 v(xone25.I5)={vdda} v(xone25.I6)=0
.nodeset v(xzero25.I1)=0 v(xzero25.I2)={vdda} v(xzero25.I3)=0 v(xzero25.I4)={vdda} v(xzero25.I5)=0 v(xzero25.I6)={vdda}
xone26 vdda one26 wl vdda 0 bitcell
vm_one26 line one26 0
xzero26 zero26 vdda wl vdda 0 bitcell
vm_zero26 line zero26 0
.nodeset v(xone26.I1)={vdda} v(xone26.I2)=0 v(xone26.I3)={vdda} v(xone26.I4)=0 v(xone26.I5)={vdda} v(xone26.I6)=0
.nodeset v(xzero26.I1)=0 v(xzero26.I2)={vdda} v(xzero26.I3)=0 v(xzero26.I4)={vdda} v(xzero26.I5)=0 v(xzero26.I6)={vdda}
xone27 vdda one27 wl vdda 0 bitcell
vm_one27 line one27 0
xzero27 zero27 vdda wl vdda 0 bitcell
vm_zero27 line zero27 0
.nodeset v(xone27.I1)={vdda} v(xone27.I2)=0 v(xone27.I3)={vdda} v(xone27.I4)=0 v(xone27.I5)={vdda} v(xone27.I6)=0
.nodeset v(xzero27.I1)=0 v(xzero27.I2)={vdda} v(xzero27.I3)=0 v(xzero27.I4)={vdda} v(xzero27.I5)=0 v(xzero27.I6)={vdda}
xone28 vdda one28 wl vdda 0 bitcell
vm_one28 line one28 0
xzero28 zero28 vdda wl vdda 0 bitcell
vm_zero28 line zero28 0
.nodeset v(xone28.I1)={vdda} v(xone28.I2)=0 v(xone28.I3)={vdda} v(xone28.I4)=0 v(xone28.I5)={vdda} v(xone28.I6)=0
.nodeset v(xzero28.I1)=0 v(xzero28.I2)={vdda} v(xzero28.I3)=0 v(xzero28.I4)={vdda} v(xzero28.I5)=0 v(xzero28.I6)={vdda}
xone29 vdda one29 wl vdda 0 bitcell
vm_one29 line one29 0
xzero29 zero29 vdda wl vdda 0 bitcell
vm_zero29 line zero29 0
.nodeset v(xone29.I1)={vdda} v(xone29.I2)=0 v(xone29.I3)={vdda} v(xone29.I4)=0 v(xone29.I5)={vdda} v(xone29.I6)=0
.nodeset v(xzero29.I1)=0 v(xzero29.I2)={vdda} v(xzero29.I3)=0 v(xzero29.I4)={vdda} v(xzero29.I5)=0 v(xzero29.I6)={vdda}
xone30 vdda one30 wl vdda 0 bitcell
vm_one30 line one30 0
xzero30 zero30 vdda wl vdda 0 bitcell
vm_zero30 line zero30 0
.nodeset v(xone30.I1)={vdda} v(xone30.I2)=0 v(xone30.I3)={vdda} v(xone30.I4)=0 v(xone30.I5)={vdda} v(xone30.I6)=0
.nodeset v(xzero30.I1)=0 v(xzero30.I2)={vdda} v(xzero30.I3)=0 v(xzero30.I4)={vdda} v(xzero30.I5)=0 v(xzero30.I6)={vdda}
xone31 vdda one31 wl vdda 0 bitcell
vm_one31 line one31 0
xzero31 zero31 vdda wl vdda 0 bitcell
vm_zero31 line zero31 0
.nodeset v(xone31.I1)={vdda} v(xone31.I2)=0 v(xone31.I3)={vdda} v(xone31.I4)=0 v(xone31.I5)={vdda} v(xone31.I6)=0
.nodeset v(xzero31.I1)=0 v(xzero31.I2)={vdda} v(xzero31.I3)=0 v(xzero31.I4)={vdda} v(xzero31.I5)=0 v(xzero31.I6)={vdda}
xone32 vdda one32 wl vdda 0 bitcell
vm_one32 line one32 0
xzero32 zero32 vdda wl vdda 0 bitcell
vm_zero32 line zero32 0
.nodeset v(xone32.I1)={vdda} v(xone32.I2)=0 v(xone32.I3)={vdda} v(xone32.I4)=0 v(xone32.I5)={vdda} v(xone32.I6)=0
.nodeset v(xzero32.I1)=0 v(xzero32.I2)={vdda} v(xzero32.I3)=0 v(xzero32.I4)={vdda} v(xzero32.I5)=0 v(xzero32.I6)={vdda}
xone33 vdda one33 wl vdda 0 bitcell
vm_one33 line one33 0
xzero33 zero33 vdda wl vdda 0 bitcell
vm_zero33 line zero33 0
.nodeset v(xone33.I1)={vdda} v(xone33.I2)=0 v(xone33.I3)={vdda} v(xone33.I4)=0 v(xone33.I5)={vdda} v(xone33.I6)=0
.nodeset v(xzero33.I1)=0 v(xzero33.I2)={vdda} v(xzero33.I3)=0 v(xzero33.I4)={vdda} v(xzero33.I5)=0 v(xzero33.I6)={vdda}
xone34 vdda one34 wl vdda 0 bitcell
vm_one34 line one34 0
xzero34 zero34 vdda wl vdda 0 bitcell
vm_zero34 line zero34 0
.nodeset v(xone34.I1)={vdda} v(xone34.I2)=0 v(xone34.I3)={vdda} v(xone34.I4)=0 v(xone34.I5)={vdda} v(xone34.I6)=0
.nodeset v(xzero34.I1)=0 v(xzero34.I2)={vdda} v(xzero34.I3)=0 v(xzero34.I4)={vdda} v(xzero34.I5)=0 v(xzero34.I6)={vdda}
xone35 vdda one35 wl vdda 0 bitcell
vm_one35 line one35 0
xzero35 zero35 vdda wl vdda 0 bitcell
vm_zero35 line zero35 0
.nodeset v(xone35.I1)={vdda} v(xone35.I2)=0 v(xone35.I3)={vdda} v(xone35.I4)=0 v(xone35.I5)={vdda} v(xone35.I6)=0
.nodeset v(xzero35.I1)=0 v(xzero35.I2)={vdda} v(xzero35.I3)=0 v(xzero35.I4)={vdda} v(xzero35.I5)=0 v(xzero35.I6)={vdda}
xone36 vdda one36 wl vdda 0 bitcell
vm_one36 line one36 0
xzero36 zero36 vdda wl vdda 0 bitcell
vm_zero36 line zero36 0
.nodeset v(xone36.I1)={vdda} v(xone36.I2)=0 v(xone36.I3)={vdda} v(xone36.I4)=0 v(xone36.I5)={vdda} v(xone36.I6)=0
.nodeset v(xzero36.I1)=0 v(xzero36.I2)={vdda} v(xzero36.I3)=0 v(xzero36.I4)={vdda} v(xzero36.I5)=0 v(xzero36.I6)={vdda}
xone37 vdda one37 wl vdda 0 bitcell
vm_one37 line one37 0
xzero37 zero37 vdda wl vdda 0 bitcell
vm_zero37 line zero37 0
.nodeset v(xone37.I1)={vdda} v(xone37.I2)=0 v(xone37.I3)={vdda} v(xone37.I4)=0 v(xone37.I5)={vdda} v(xone37.I6)=0
.nodeset v(xzero37.I1)=0 v(xzero37.I2)={vdda} v(xzero37.I3)=0 v(xzero37.I4)={vdda} v(xzero37.I5)=0 v(xzero37.I6)={vdda}
xone38 vdda one38 wl vdda 0 bitcell
vm_one38 line one38 0
xzero38 zero38 vdda wl vdda 0 bitcell
vm_zero38 line zero38 0
.nodeset v(xone38.I1)={vdda} v(xone38.I2)=0 v(xone38.I3)={vdda} v(xone38.I4)=0 v(xone38.I5)={vdda} v(xone38.I6)=0
.nodeset v(xzero38.I1)=0 v(xzero38.I2)={vdda} v(xzero38.I3)=0 v(xzero38.I4)={vdda} v(xzero38.I5)=0 v(xzero38.I6)={vdda}
xone39 vdda one39 wl vdda 0 bitcell
vm_one39 line one39 0
xzero39 zero39 vdda wl vdda 0 bitcell
vm_zero39 line zero39 0
.nodeset v(xone39.I1)={vdda} v(xone39.I2)=0 v(xone39.I3)={vdda} v(xone39.I4)=0 v(xone39.I5)={vdda} v(xone39.I6)=0
.nodeset v(xzero39.I1)=0 v(xzero39.I2)={vdda} v(xzero39.I3)=0 v(xzero39.I4)={vdda} v(xzero39.I5)=0 v(xzero39.I6)={vdda}
xone40 vdda one40 wl vdda 0 bitcell
vm_one40 line one40 0
xzero40 zero40 vdda wl vdda 0 bitcell
vm_zero40 line zero40 0
.nodeset v(xone40.I1)={vdda} v(xone40.I2)=0 v(xone40.I3)={vdda} v(xone40.I4)=0 v(xone40.I5)={vdda} v(xone40.I6)=0
.nodeset v(xzero40.I1)=0 v(xzero40.I2)={vdda} v(xzero40.I3)=0 v(xzero40.I4)={vdda} v(xzero40.I5)=0 v(xzero40.I6)={vdda}

.control
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let one = 1e6*i(vm_one$k)
  let zero = 1e6*i(vm_zero$k)
  echo "cell_one_ua_$k = $&one"
  echo "cell_zero_ua_$k = $&zero"
end
.endc
.end
