Voust model block: read current of 40 bitcells under mismatch, each stored value
* each cell reads onto its own 40 fF line with its nodes free, on the periphery run's own read word
* line (wl_wave.inc, written by the model's bench) from its 50% to SAE: the spread of the charge
* drawn is the spread of the cell's mean read current over a read. A DC read instead (word line
* held high) flipped mismatched cells at fs_hot, and near its clamp level the access device's
* threshold spread sets the current's
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
.include wl_wave.inc
xone1 vdda one1 wl vdda 0 bitcell
cone1 one1 0 40f
xzero1 zero1 vdda wl vdda 0 bitcell
czero1 zero1 0 40f
.ic v(one1)={vdda} v(xone1.I1)={vdda} v(xone1.I2)=0 v(xone1.I3)={vdda} v(xone1.I4)=0 v(xone1.I5)={vdda} v(xone1.I6)=0
.ic v(zero1)={vdda} v(xzero1.I1)=0 v(xzero1.I2)={vdda} v(xzero1.I3)=0 v(xzero1.I4)={vdda} v(xzero1.I5)=0 v(xzero1.I6)={vdda}
xone2 vdda one2 wl vdda 0 bitcell
cone2 one2 0 40f
xzero2 zero2 vdda wl vdda 0 bitcell
czero2 zero2 0 40f
.ic v(one2)={vdda} v(xone2.I1)={vdda} v(xone2.I2)=0 v(xone2.I3)={vdda} v(xone2.I4)=0 v(xone2.I5)={vdda} v(xone2.I6)=0
.ic v(zero2)={vdda} v(xzero2.I1)=0 v(xzero2.I2)={vdda} v(xzero2.I3)=0 v(xzero2.I4)={vdda} v(xzero2.I5)=0 v(xzero2.I6)={vdda}
xone3 vdda one3 wl vdda 0 bitcell
cone3 one3 0 40f
xzero3 zero3 vdda wl vdda 0 bitcell
czero3 zero3 0 40f
.ic v(one3)={vdda} v(xone3.I1)={vdda} v(xone3.I2)=0 v(xone3.I3)={vdda} v(xone3.I4)=0 v(xone3.I5)={vdda} v(xone3.I6)=0
.ic v(zero3)={vdda} v(xzero3.I1)=0 v(xzero3.I2)={vdda} v(xzero3.I3)=0 v(xzero3.I4)={vdda} v(xzero3.I5)=0 v(xzero3.I6)={vdda}
xone4 vdda one4 wl vdda 0 bitcell
cone4 one4 0 40f
xzero4 zero4 vdda wl vdda 0 bitcell
czero4 zero4 0 40f
.ic v(one4)={vdda} v(xone4.I1)={vdda} v(xone4.I2)=0 v(xone4.I3)={vdda} v(xone4.I4)=0 v(xone4.I5)={vdda} v(xone4.I6)=0
.ic v(zero4)={vdda} v(xzero4.I1)=0 v(xzero4.I2)={vdda} v(xzero4.I3)=0 v(xzero4.I4)={vdda} v(xzero4.I5)=0 v(xzero4.I6)={vdda}
xone5 vdda one5 wl vdda 0 bitcell
cone5 one5 0 40f
xzero5 zero5 vdda wl vdda 0 bitcell
czero5 zero5 0 40f
.ic v(one5)={vdda} v(xone5.I1)={vdda} v(xone5.I2)=0 v(xone5.I3)={vdda} v(xone5.I4)=0 v(xone5.I5)={vdda} v(xone5.I6)=0
.ic v(zero5)={vdda} v(xzero5.I1)=0 v(xzero5.I2)={vdda} v(xzero5.I3)=0 v(xzero5.I4)={vdda} v(xzero5.I5)=0 v(xzero5.I6)={vdda}
xone6 vdda one6 wl vdda 0 bitcell
cone6 one6 0 40f
xzero6 zero6 vdda wl vdda 0 bitcell
czero6 zero6 0 40f
.ic v(one6)={vdda} v(xone6.I1)={vdda} v(xone6.I2)=0 v(xone6.I3)={vdda} v(xone6.I4)=0 v(xone6.I5)={vdda} v(xone6.I6)=0
.ic v(zero6)={vdda} v(xzero6.I1)=0 v(xzero6.I2)={vdda} v(xzero6.I3)=0 v(xzero6.I4)={vdda} v(xzero6.I5)=0 v(xzero6.I6)={vdda}
xone7 vdda one7 wl vdda 0 bitcell
cone7 one7 0 40f
xzero7 zero7 vdda wl vdda 0 bitcell
czero7 zero7 0 40f
.ic v(one7)={vdda} v(xone7.I1)={vdda} v(xone7.I2)=0 v(xone7.I3)={vdda} v(xone7.I4)=0 v(xone7.I5)={vdda} v(xone7.I6)=0
.ic v(zero7)={vdda} v(xzero7.I1)=0 v(xzero7.I2)={vdda} v(xzero7.I3)=0 v(xzero7.I4)={vdda} v(xzero7.I5)=0 v(xzero7.I6)={vdda}
xone8 vdda one8 wl vdda 0 bitcell
cone8 one8 0 40f
xzero8 zero8 vdda wl vdda 0 bitcell
czero8 zero8 0 40f
.ic v(one8)={vdda} v(xone8.I1)={vdda} v(xone8.I2)=0 v(xone8.I3)={vdda} v(xone8.I4)=0 v(xone8.I5)={vdda} v(xone8.I6)=0
.ic v(zero8)={vdda} v(xzero8.I1)=0 v(xzero8.I2)={vdda} v(xzero8.I3)=0 v(xzero8.I4)={vdda} v(xzero8.I5)=0 v(xzero8.I6)={vdda}
xone9 vdda one9 wl vdda 0 bitcell
cone9 one9 0 40f
xzero9 zero9 vdda wl vdda 0 bitcell
czero9 zero9 0 40f
.ic v(one9)={vdda} v(xone9.I1)={vdda} v(xone9.I2)=0 v(xone9.I3)={vdda} v(xone9.I4)=0 v(xone9.I5)={vdda} v(xone9.I6)=0
.ic v(zero9)={vdda} v(xzero9.I1)=0 v(xzero9.I2)={vdda} v(xzero9.I3)=0 v(xzero9.I4)={vdda} v(xzero9.I5)=0 v(xzero9.I6)={vdda}
xone10 vdda one10 wl vdda 0 bitcell
cone10 one10 0 40f
xzero10 zero10 vdda wl vdda 0 bitcell
czero10 zero10 0 40f
.ic v(one10)={vdda} v(xone10.I1)={vdda} v(xone10.I2)=0 v(xone10.I3)={vdda} v(xone10.I4)=0 v(xone10.I5)={vdda} v(xone10.I6)=0
.ic v(zero10)={vdda} v(xzero10.I1)=0 v(xzero10.I2)={vdda} v(xzero10.I3)=0 v(xzero10.I4)={vdda} v(xzero10.I5)=0 v(xzero10.I6)={vdda}
xone11 vdda one11 wl vdda 0 bitcell
cone11 one11 0 40f
xzero11 zero11 vdda wl vdda 0 bitcell
czero11 zero11 0 40f
.ic v(one11)={vdda} v(xone11.I1)={vdda} v(xone11.I2)=0 v(xone11.I3)={vdda} v(xone11.I4)=0 v(xone11.I5)={vdda} v(xone11.I6)=0
.ic v(zero11)={vdda} v(xzero11.I1)=0 v(xzero11.I2)={vdda} v(xzero11.I3)=0 v(xzero11.I4)={vdda} v(xzero11.I5)=0 v(xzero11.I6)={vdda}
xone12 vdda one12 wl vdda 0 bitcell
cone12 one12 0 40f
xzero12 zero12 vdda wl vdda 0 bitcell
czero12 zero12 0 40f
.ic v(one12)={vdda} v(xone12.I1)={vdda} v(xone12.I2)=0 v(xone12.I3)={vdda} v(xone12.I4)=0 v(xone12.I5)={vdda} v(xone12.I6)=0
.ic v(zero12)={vdda} v(xzero12.I1)=0 v(xzero12.I2)={vdda} v(xzero12.I3)=0 v(xzero12.I4)={vdda} v(xzero12.I5)=0 v(xzero12.I6)={vdda}
xone13 vdda one13 wl vdda 0 bitcell
cone13 one13 0 40f
xzero13 zero13 vdda wl vdda 0 bitcell
czero13 zero13 0 40f
.ic v(one13)={vdda} v(xone13.I1)={vdda} v(xone13.I2)=0 v(xone13.I3)={vdda} v(xone13.I4)=0 v(xone13.I5)={vdda} v(xone13.I6)=0
.ic v(zero13)={vdda} v(xzero13.I1)=0 v(xzero13.I2)={vdda} v(xzero13.I3)=0 v(xzero13.I4)={vdda} v(xzero13.I5)=0 v(xzero13.I6)={vdda}
xone14 vdda one14 wl vdda 0 bitcell
cone14 one14 0 40f
xzero14 zero14 vdda wl vdda 0 bitcell
czero14 zero14 0 40f
.ic v(one14)={vdda} v(xone14.I1)={vdda} v(xone14.I2)=0 v(xone14.I3)={vdda} v(xone14.I4)=0 v(xone14.I5)={vdda} v(xone14.I6)=0
.ic v(zero14)={vdda} v(xzero14.I1)=0 v(xzero14.I2)={vdda} v(xzero14.I3)=0 v(xzero14.I4)={vdda} v(xzero14.I5)=0 v(xzero14.I6)={vdda}
xone15 vdda one15 wl vdda 0 bitcell
cone15 one15 0 40f
xzero15 zero15 vdda wl vdda 0 bitcell
czero15 zero15 0 40f
.ic v(one15)={vdda} v(xone15.I1)={vdda} v(xone15.I2)=0 v(xone15.I3)={vdda} v(xone15.I4)=0 v(xone15.I5)={vdda} v(xone15.I6)=0
.ic v(zero15)={vdda} v(xzero15.I1)=0 v(xzero15.I2)={vdda} v(xzero15.I3)=0 v(xzero15.I4)={vdda} v(xzero15.I5)=0 v(xzero15.I6)={vdda}
xone16 vdda one16 wl vdda 0 bitcell
cone16 one16 0 40f
xzero16 zero16 vdda wl vdda 0 bitcell
czero16 zero16 0 40f
.ic v(one16)={vdda} v(xone16.I1)={vdda} v(xone16.I2)=0 v(xone16.I3)={vdda} v(xone16.I4)=0 v(xone16.I5)={vdda} v(xone16.I6)=0
.ic v(zero16)={vdda} v(xzero16.I1)=0 v(xzero16.I2)={vdda} v(xzero16.I3)=0 v(xzero16.I4)={vdda} v(xzero16.I5)=0 v(xzero16.I6)={vdda}
xone17 vdda one17 wl vdda 0 bitcell
cone17 one17 0 40f
xzero17 zero17 vdda wl vdda 0 bitcell
czero17 zero17 0 40f
.ic v(one17)={vdda} v(xone17.I1)={vdda} v(xone17.I2)=0 v(xone17.I3)={vdda} v(xone17.I4)=0 v(xone17.I5)={vdda} v(xone17.I6)=0
.ic v(zero17)={vdda} v(xzero17.I1)=0 v(xzero17.I2)={vdda} v(xzero17.I3)=0 v(xzero17.I4)={vdda} v(xzero17.I5)=0 v(xzero17.I6)={vdda}
xone18 vdda one18 wl vdda 0 bitcell
cone18 one18 0 40f
xzero18 zero18 vdda wl vdda 0 bitcell
czero18 zero18 0 40f
.ic v(one18)={vdda} v(xone18.I1)={vdda} v(xone18.I2)=0 v(xone18.I3)={vdda} v(xone18.I4)=0 v(xone18.I5)={vdda} v(xone18.I6)=0
.ic v(zero18)={vdda} v(xzero18.I1)=0 v(xzero18.I2)={vdda} v(xzero18.I3)=0 v(xzero18.I4)={vdda} v(xzero18.I5)=0 v(xzero18.I6)={vdda}
xone19 vdda one19 wl vdda 0 bitcell
cone19 one19 0 40f
xzero19 zero19 vdda wl vdda 0 bitcell
czero19 zero19 0 40f
.ic v(one19)={vdda} v(xone19.I1)={vdda} v(xone19.I2)=0 v(xone19.I3)={vdda} v(xone19.I4)=0 v(xone19.I5)={vdda} v(xone19.I6)=0
.ic v(zero19)={vdda} v(xzero19.I1)=0 v(xzero19.I2)={vdda} v(xzero19.I3)=0 v(xzero19.I4)={vdda} v(xzero19.I5)=0 v(xzero19.I6)={vdda}
xone20 vdda one20 wl vdda 0 bitcell
cone20 one20 0 40f
xzero20 zero20 vdda wl vdda 0 bitcell
czero20 zero20 0 40f
.ic v(one20)={vdda} v(xone20.I1)={vdda} v(xone20.I2)=0 v(xone20.I3)={vdda} v(xone20.I4)=0 v(xone20.I5)={vdda} v(xone20.I6)=0
.ic v(zero20)={vdda} v(xzero20.I1)=0 v(xzero20.I2)={vdda} v(xzero20.I3)=0 v(xzero20.I4)={vdda} v(xzero20.I5)=0 v(xzero20.I6)={vdda}
xone21 vdda one21 wl vdda 0 bitcell
cone21 one21 0 40f
xzero21 zero21 vdda wl vdda 0 bitcell
czero21 zero21 0 40f
.ic v(one21)={vdda} v(xone21.I1)={vdda} v(xone21.I2)=0 v(xone21.I3)={vdda} v(xone21.I4)=0 v(xone21.I5)={vdda} v(xone21.I6)=0
.ic v(zero21)={vdda} v(xzero21.I1)=0 v(xzero21.I2)={vdda} v(xzero21.I3)=0 v(xzero21.I4)={vdda} v(xzero21.I5)=0 v(xzero21.I6)={vdda}
xone22 vdda one22 wl vdda 0 bitcell
cone22 one22 0 40f
xzero22 zero22 vdda wl vdda 0 bitcell
czero22 zero22 0 40f
.ic v(one22)={vdda} v(xone22.I1)={vdda} v(xone22.I2)=0 v(xone22.I3)={vdda} v(xone22.I4)=0 v(xone22.I5)={vdda} v(xone22.I6)=0
.ic v(zero22)={vdda} v(xzero22.I1)=0 v(xzero22.I2)={vdda} v(xzero22.I3)=0 v(xzero22.I4)={vdda} v(xzero22.I5)=0 v(xzero22.I6)={vdda}
xone23 vdda one23 wl vdda 0 bitcell
cone23 one23 0 40f
xzero23 zero23 vdda wl vdda 0 bitcell
czero23 zero23 0 40f
.ic v(one23)={vdda} v(xone23.I1)={vdda} v(xone23.I2)=0 v(xone23.I3)={vdda} v(xone23.I4)=0 v(xone23.I5)={vdda} v(xone23.I6)=0
.ic v(zero23)={vdda} v(xzero23.I1)=0 v(xzero23.I2)={vdda} v(xzero23.I3)=0 v(xzero23.I4)={vdda} v(xzero23.I5)=0 v(xzero23.I6)={vdda}
xone24 vdda one24 wl vdda 0 bitcell
cone24 one24 0 40f
xzero24 zero24 vdda wl vdda 0 bitcell
czero24 zero24 0 40f
.ic v(one24)={vdda} v(xone24.I1)={vdda} v(xone24.I2)=0 v(xone24.I3)={vdda} v(xone24.I4)=0 v(xone24.I5)={vdda} v(xone24.I6)=0
.ic v(zero24)={vdda} v(xzero24.I1)=0 v(xzero24.I2)={vdda} v(xzero24.I3)=0 v(xzero24.I4)={vdda} v(xzero24.I5)=0 v(xzero24.I6)={vdda}
xone25 vdda one25 wl vdda 0 bitcell
cone25 one25 0 40f
xzero25 zero25 vdda wl vdda 0 bitcell
czero25 zero25 0 40f
.ic v(one25)={vdda} v(xone25.I1)={vdda} v(xone25.I2)=0 v(xone25.I3)={vdda} v(xone25.I4)=0 v(xone25.I5)={vdda} v(xone25.I6)=0
.ic v(zero25)={vdda} v(xzero25.I1)=0 v(xzero25.I2)={vdda} v(xzero25.I3)=0 v(xzero25.I4)={vdda} v(xzero25.I5)=0 v(xzero25.I6)={vdda}
xone26 vdda one26 wl vdda 0 bitcell
cone26 one26 0 40f
xzero26 zero26 vdda wl vdda 0 bitcell
czero26 zero26 0 40f
.ic v(one26)={vdda} v(xone26.I1)={vdda} v(xone26.I2)=0 v(xone26.I3)={vdda} v(xone26.I4)=0 v(xone26.I5)={vdda} v(xone26.I6)=0
.ic v(zero26)={vdda} v(xzero26.I1)=0 v(xzero26.I2)={vdda} v(xzero26.I3)=0 v(xzero26.I4)={vdda} v(xzero26.I5)=0 v(xzero26.I6)={vdda}
xone27 vdda one27 wl vdda 0 bitcell
cone27 one27 0 40f
xzero27 zero27 vdda wl vdda 0 bitcell
czero27 zero27 0 40f
.ic v(one27)={vdda} v(xone27.I1)={vdda} v(xone27.I2)=0 v(xone27.I3)={vdda} v(xone27.I4)=0 v(xone27.I5)={vdda} v(xone27.I6)=0
.ic v(zero27)={vdda} v(xzero27.I1)=0 v(xzero27.I2)={vdda} v(xzero27.I3)=0 v(xzero27.I4)={vdda} v(xzero27.I5)=0 v(xzero27.I6)={vdda}
xone28 vdda one28 wl vdda 0 bitcell
cone28 one28 0 40f
xzero28 zero28 vdda wl vdda 0 bitcell
czero28 zero28 0 40f
.ic v(one28)={vdda} v(xone28.I1)={vdda} v(xone28.I2)=0 v(xone28.I3)={vdda} v(xone28.I4)=0 v(xone28.I5)={vdda} v(xone28.I6)=0
.ic v(zero28)={vdda} v(xzero28.I1)=0 v(xzero28.I2)={vdda} v(xzero28.I3)=0 v(xzero28.I4)={vdda} v(xzero28.I5)=0 v(xzero28.I6)={vdda}
xone29 vdda one29 wl vdda 0 bitcell
cone29 one29 0 40f
xzero29 zero29 vdda wl vdda 0 bitcell
czero29 zero29 0 40f
.ic v(one29)={vdda} v(xone29.I1)={vdda} v(xone29.I2)=0 v(xone29.I3)={vdda} v(xone29.I4)=0 v(xone29.I5)={vdda} v(xone29.I6)=0
.ic v(zero29)={vdda} v(xzero29.I1)=0 v(xzero29.I2)={vdda} v(xzero29.I3)=0 v(xzero29.I4)={vdda} v(xzero29.I5)=0 v(xzero29.I6)={vdda}
xone30 vdda one30 wl vdda 0 bitcell
cone30 one30 0 40f
xzero30 zero30 vdda wl vdda 0 bitcell
czero30 zero30 0 40f
.ic v(one30)={vdda} v(xone30.I1)={vdda} v(xone30.I2)=0 v(xone30.I3)={vdda} v(xone30.I4)=0 v(xone30.I5)={vdda} v(xone30.I6)=0
.ic v(zero30)={vdda} v(xzero30.I1)=0 v(xzero30.I2)={vdda} v(xzero30.I3)=0 v(xzero30.I4)={vdda} v(xzero30.I5)=0 v(xzero30.I6)={vdda}
xone31 vdda one31 wl vdda 0 bitcell
cone31 one31 0 40f
xzero31 zero31 vdda wl vdda 0 bitcell
czero31 zero31 0 40f
.ic v(one31)={vdda} v(xone31.I1)={vdda} v(xone31.I2)=0 v(xone31.I3)={vdda} v(xone31.I4)=0 v(xone31.I5)={vdda} v(xone31.I6)=0
.ic v(zero31)={vdda} v(xzero31.I1)=0 v(xzero31.I2)={vdda} v(xzero31.I3)=0 v(xzero31.I4)={vdda} v(xzero31.I5)=0 v(xzero31.I6)={vdda}
xone32 vdda one32 wl vdda 0 bitcell
cone32 one32 0 40f
xzero32 zero32 vdda wl vdda 0 bitcell
czero32 zero32 0 40f
.ic v(one32)={vdda} v(xone32.I1)={vdda} v(xone32.I2)=0 v(xone32.I3)={vdda} v(xone32.I4)=0 v(xone32.I5)={vdda} v(xone32.I6)=0
.ic v(zero32)={vdda} v(xzero32.I1)=0 v(xzero32.I2)={vdda} v(xzero32.I3)=0 v(xzero32.I4)={vdda} v(xzero32.I5)=0 v(xzero32.I6)={vdda}
xone33 vdda one33 wl vdda 0 bitcell
cone33 one33 0 40f
xzero33 zero33 vdda wl vdda 0 bitcell
czero33 zero33 0 40f
.ic v(one33)={vdda} v(xone33.I1)={vdda} v(xone33.I2)=0 v(xone33.I3)={vdda} v(xone33.I4)=0 v(xone33.I5)={vdda} v(xone33.I6)=0
.ic v(zero33)={vdda} v(xzero33.I1)=0 v(xzero33.I2)={vdda} v(xzero33.I3)=0 v(xzero33.I4)={vdda} v(xzero33.I5)=0 v(xzero33.I6)={vdda}
xone34 vdda one34 wl vdda 0 bitcell
cone34 one34 0 40f
xzero34 zero34 vdda wl vdda 0 bitcell
czero34 zero34 0 40f
.ic v(one34)={vdda} v(xone34.I1)={vdda} v(xone34.I2)=0 v(xone34.I3)={vdda} v(xone34.I4)=0 v(xone34.I5)={vdda} v(xone34.I6)=0
.ic v(zero34)={vdda} v(xzero34.I1)=0 v(xzero34.I2)={vdda} v(xzero34.I3)=0 v(xzero34.I4)={vdda} v(xzero34.I5)=0 v(xzero34.I6)={vdda}
xone35 vdda one35 wl vdda 0 bitcell
cone35 one35 0 40f
xzero35 zero35 vdda wl vdda 0 bitcell
czero35 zero35 0 40f
.ic v(one35)={vdda} v(xone35.I1)={vdda} v(xone35.I2)=0 v(xone35.I3)={vdda} v(xone35.I4)=0 v(xone35.I5)={vdda} v(xone35.I6)=0
.ic v(zero35)={vdda} v(xzero35.I1)=0 v(xzero35.I2)={vdda} v(xzero35.I3)=0 v(xzero35.I4)={vdda} v(xzero35.I5)=0 v(xzero35.I6)={vdda}
xone36 vdda one36 wl vdda 0 bitcell
cone36 one36 0 40f
xzero36 zero36 vdda wl vdda 0 bitcell
czero36 zero36 0 40f
.ic v(one36)={vdda} v(xone36.I1)={vdda} v(xone36.I2)=0 v(xone36.I3)={vdda} v(xone36.I4)=0 v(xone36.I5)={vdda} v(xone36.I6)=0
.ic v(zero36)={vdda} v(xzero36.I1)=0 v(xzero36.I2)={vdda} v(xzero36.I3)=0 v(xzero36.I4)={vdda} v(xzero36.I5)=0 v(xzero36.I6)={vdda}
xone37 vdda one37 wl vdda 0 bitcell
cone37 one37 0 40f
xzero37 zero37 vdda wl vdda 0 bitcell
czero37 zero37 0 40f
.ic v(one37)={vdda} v(xone37.I1)={vdda} v(xone37.I2)=0 v(xone37.I3)={vdda} v(xone37.I4)=0 v(xone37.I5)={vdda} v(xone37.I6)=0
.ic v(zero37)={vdda} v(xzero37.I1)=0 v(xzero37.I2)={vdda} v(xzero37.I3)=0 v(xzero37.I4)={vdda} v(xzero37.I5)=0 v(xzero37.I6)={vdda}
xone38 vdda one38 wl vdda 0 bitcell
cone38 one38 0 40f
xzero38 zero38 vdda wl vdda 0 bitcell
czero38 zero38 0 40f
.ic v(one38)={vdda} v(xone38.I1)={vdda} v(xone38.I2)=0 v(xone38.I3)={vdda} v(xone38.I4)=0 v(xone38.I5)={vdda} v(xone38.I6)=0
.ic v(zero38)={vdda} v(xzero38.I1)=0 v(xzero38.I2)={vdda} v(xzero38.I3)=0 v(xzero38.I4)={vdda} v(xzero38.I5)=0 v(xzero38.I6)={vdda}
xone39 vdda one39 wl vdda 0 bitcell
cone39 one39 0 40f
xzero39 zero39 vdda wl vdda 0 bitcell
czero39 zero39 0 40f
.ic v(one39)={vdda} v(xone39.I1)={vdda} v(xone39.I2)=0 v(xone39.I3)={vdda} v(xone39.I4)=0 v(xone39.I5)={vdda} v(xone39.I6)=0
.ic v(zero39)={vdda} v(xzero39.I1)=0 v(xzero39.I2)={vdda} v(xzero39.I3)=0 v(xzero39.I4)={vdda} v(xzero39.I5)=0 v(xzero39.I6)={vdda}
xone40 vdda one40 wl vdda 0 bitcell
cone40 one40 0 40f
xzero40 zero40 vdda wl vdda 0 bitcell
czero40 zero40 0 40f
.ic v(one40)={vdda} v(xone40.I1)={vdda} v(xone40.I2)=0 v(xone40.I3)={vdda} v(xone40.I4)=0 v(xone40.I5)={vdda} v(xone40.I6)=0
.ic v(zero40)={vdda} v(xzero40.I1)=0 v(xzero40.I2)={vdda} v(xzero40.I3)=0 v(xzero40.I4)={vdda} v(xzero40.I5)=0 v(xzero40.I6)={vdda}

.control
save v(vdda) v(one1) v(zero1) v(one2) v(zero2) v(one3) v(zero3) v(one4) v(zero4) v(one5) v(zero5) v(one6) v(zero6) v(one7) v(zero7) v(one8) v(zero8) v(one9) v(zero9) v(one10) v(zero10) v(one11) v(zero11) v(one12) v(zero12) v(one13) v(zero13) v(one14) v(zero14) v(one15) v(zero15) v(one16) v(zero16) v(one17) v(zero17) v(one18) v(zero18) v(one19) v(zero19) v(one20) v(zero20) v(one21) v(zero21) v(one22) v(zero22) v(one23) v(zero23) v(one24) v(zero24) v(one25) v(zero25) v(one26) v(zero26) v(one27) v(zero27) v(one28) v(zero28) v(one29) v(zero29) v(one30) v(zero30) v(one31) v(zero31) v(one32) v(zero32) v(one33) v(zero33) v(one34) v(zero34) v(one35) v(zero35) v(one36) v(zero36) v(one37) v(zero37) v(one38) v(zero38) v(one39) v(zero39) v(one40) v(zero40)
tran 10p $run_to
meas tran vsup find v(vdda) at=0.05n
let span = $read_to - $read_from
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  meas tran lone find v(one$k) at=$read_to
  meas tran lzero find v(zero$k) at=$read_to
  let one = 1e6*40f*(vsup - lone)/span
  let zero = 1e6*40f*(vsup - lzero)/span
  echo "cell_one_ua_$k = $&one"
  echo "cell_zero_ua_$k = $&zero"
end
.endc
.end
