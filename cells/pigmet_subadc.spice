* Pigmet sub-ADC quantizer
.subckt pigmet_subadc VDD VSS RESP RESN VREFP VREFN VCM VRP VRN STROBE D1 D2 F1 F2

* StrongARM with signal and reference pairs
* OUTA falls when SIGP - SIGM > REFP - REFM. The input quad scales with pair, the rest with scale.
.subckt pigmet_subadc_strongarm VDD VSS SIGP SIGM REFP REFM CLK OUTA OUTB scale=1 pair=1
* tail sized for a fast integration at ss_cold
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.15 ad={1.16*scale} as={1.16*scale} pd={2*(4*scale+0.29)} ps={2*(4*scale+0.29)}
* lvt input quad for headroom at 0.8 V, 1.62 V, -40 C; 2 um2 each for offset
XSIGP X SIGP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={5*pair} l=0.4 ad={1.45*pair} as={1.45*pair} pd={2*(5*pair+0.29)} ps={2*(5*pair+0.29)}
XREFM X REFM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={5*pair} l=0.4 ad={1.45*pair} as={1.45*pair} pd={2*(5*pair+0.29)} ps={2*(5*pair+0.29)}
XSIGM Y SIGM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={5*pair} l=0.4 ad={1.45*pair} as={1.45*pair} pd={2*(5*pair+0.29)} ps={2*(5*pair+0.29)}
XREFP Y REFP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={5*pair} l=0.4 ad={1.45*pair} as={1.45*pair} pd={2*(5*pair+0.29)} ps={2*(5*pair+0.29)}
* cross-coupled latch, short channel for a small tau
XNLA OUTA OUTB X VSS sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={2*(1.5*scale+0.29)} ps={2*(1.5*scale+0.29)}
XNLB OUTB OUTA Y VSS sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={2*(1.5*scale+0.29)} ps={2*(1.5*scale+0.29)}
XPLA OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={2*(1.5*scale+0.29)} ps={2*(1.5*scale+0.29)}
XPLB OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={2*(1.5*scale+0.29)} ps={2*(1.5*scale+0.29)}
* reset switches, small to keep the regenerating nodes light
XRSA OUTA CLK VDD VDD sky130_fd_pr__pfet_01v8 w={0.6*scale} l=0.15 ad={0.174*scale} as={0.174*scale} pd={2*(0.6*scale+0.29)} ps={2*(0.6*scale+0.29)}
XRSB OUTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w={0.6*scale} l=0.15 ad={0.174*scale} as={0.174*scale} pd={2*(0.6*scale+0.29)} ps={2*(0.6*scale+0.29)}
XRSX X CLK VDD VDD sky130_fd_pr__pfet_01v8 w={0.6*scale} l=0.15 ad={0.174*scale} as={0.174*scale} pd={2*(0.6*scale+0.29)} ps={2*(0.6*scale+0.29)}
XRSY Y CLK VDD VDD sky130_fd_pr__pfet_01v8 w={0.6*scale} l=0.15 ad={0.174*scale} as={0.174*scale} pd={2*(0.6*scale+0.29)} ps={2*(0.6*scale+0.29)}
.ends pigmet_subadc_strongarm

* Ready detector: Y rises once A or B has fallen
* The input inverters trip low, below the outputs' metastable common mode, so a dip of both
* outputs together never reads as a decision.
.subckt pigmet_subadc_xnor VDD VSS A B Y scale=1
* skewed input inverters, strong NMOS and long weak PMOS
* The PMOS current sets the slow rising edge, so its mismatch turns into delay mismatch
* between slices. Three times the minimum area and current reduce that share.
XNA AI A VSS VSS sky130_fd_pr__nfet_01v8 w={4.5*scale} l=0.15 ad={1.305*scale} as={1.305*scale} pd={2*(4.5*scale+0.29)} ps={2*(4.5*scale+0.29)} $ trip 0.56 to 0.62 V with XPA
XPA AI A VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*scale} l=1 ad={0.3654*scale} as={0.3654*scale} pd={2*(1.26*scale+0.29)} ps={2*(1.26*scale+0.29)} $ weak pull-up sets the low trip point
XNB BI B VSS VSS sky130_fd_pr__nfet_01v8 w={4.5*scale} l=0.15 ad={1.305*scale} as={1.305*scale} pd={2*(4.5*scale+0.29)} ps={2*(4.5*scale+0.29)} $ matches XNA
XPB BI B VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*scale} l=1 ad={0.3654*scale} as={0.3654*scale} pd={2*(1.26*scale+0.29)} ps={2*(1.26*scale+0.29)} $ matches XPA
* NAND2 of the inverted inputs
* It only switches in reset, so minimum width keeps AI and BI light.
XNN1 NB AI NS VSS sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, switches only in reset
XNN2 NS BI VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, switches only in reset
XPN1 NB AI VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, switches only in reset
XPN2 NB BI VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, switches only in reset
* OAI21, XN = not((AI or BI) and NB)
* The PMOS stack runs in the reverse order of the NAND's, so AI and BI carry equal loads and
* both decision directions reach RDY within a few picoseconds. The pull-ups act only in reset.
XNO1 XN AI OS VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)} $ pulls XN down at a decision
XNO2 XN BI OS VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)} $ matches XNO1
XNO3 OS NB VSS VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)} $ in series with XNO1 or XNO2
XPO1 XN BI OP VDD sky130_fd_pr__pfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, acts only in reset
XPO2 OP AI VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, acts only in reset
XPO3 XN NB VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*scale} l=0.15 ad={0.1218*scale} as={0.1218*scale} pd={2*(0.42*scale+0.29)} ps={2*(0.42*scale+0.29)} $ minimum, acts only in reset
* output inverter, rests low; kit inv_1 sizes for the arbiter input
XNY Y XN VSS VSS sky130_fd_pr__nfet_01v8 w={0.65*scale} l=0.15 ad={0.1885*scale} as={0.1885*scale} pd={2*(0.65*scale+0.29)} ps={2*(0.65*scale+0.29)}
XPY Y XN VDD VDD sky130_fd_pr__pfet_01v8 w={1*scale} l=0.15 ad={0.29*scale} as={0.29*scale} pd={2*(1*scale+0.29)} ps={2*(1*scale+0.29)}
.ends pigmet_subadc_xnor

* Two-input NAND
.subckt pigmet_subadc_nand VDD VSS A B Y scale=1
* series pull-down at twice the inverter width
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={0.84*scale} l=0.15 ad={0.2436*scale} as={0.2436*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
.ends pigmet_subadc_nand

* Two-input NOR
.subckt pigmet_subadc_nor VDD VSS A B Y
* latch gate, speed uncritical
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pigmet_subadc_nor

* Inverter
.subckt pigmet_subadc_inv VDD VSS A Y
* kit inv_1 sizes, enough for the bridge load
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pigmet_subadc_inv

* Front end: comparator, ready detector and the decision buffers
* The replica is built from the same cell, so its outputs carry the same load.
.subckt pigmet_subadc_front VDD VSS SIGP SIGM REFP REFM STROBE OUTA OUTB RDY SETD CLRD
XCMP VDD VSS SIGP SIGM REFP REFM STROBE OUTA OUTB pigmet_subadc_strongarm scale=1 pair=1
XRDY VDD VSS OUTA OUTB RDY pigmet_subadc_xnor scale=1

* buffer the outputs
* The latches must not load the comparator directly: their gate capacitance depends on the
* last decision and gave about 10 mV of hysteresis.
XIA VDD VSS OUTA SETD pigmet_subadc_inv
XIB VDD VSS OUTB CLRD pigmet_subadc_inv
.ends pigmet_subadc_front

* Quantizer slice: front end, arbiter and hold latches
.subckt pigmet_subadc_slice VDD VSS RESP RESN REFP REFM STROBE RDYREF D F
XFE VDD VSS RESP RESN REFP REFM STROBE OUTA OUTB RDY SETD CLRD pigmet_subadc_front

* hold decision
* Set and clear are active only while STROBE is high, so the latch closes at STROBE fall.
XDS VDD VSS CLRD DQB DQ pigmet_subadc_nor
XDR VDD VSS SETD DQ DQB pigmet_subadc_nor
XDO VDD VSS DQB D pigmet_subadc_inv

* arbitrate ready edges
* GRANT falls when the comparator came first, GRANTREF when the replica did.
XARM VDD VSS RDY GRANTREF GRANT pigmet_subadc_nand scale=1
XARR VDD VSS RDYREF GRANT GRANTREF pigmet_subadc_nand scale=1

* gate the grants with STROBE
* At reset the arbiter hands the grant to whichever ready edge falls last, so the flag latch
* must close on STROBE fall, a few gate delays ahead of that.
XSTB VDD VSS STROBE STROBEB pigmet_subadc_inv
XIG VDD VSS GRANT STROBEB FIRST pigmet_subadc_nor
XIGR VDD VSS GRANTREF STROBEB LATE pigmet_subadc_nor

* hold flag
XFS VDD VSS FIRST FQB FQ pigmet_subadc_nor
XFR VDD VSS LATE FQ FQB pigmet_subadc_nor
XFO VDD VSS FQB F pigmet_subadc_inv
.ends pigmet_subadc_slice

* threshold ladder, 1.6 kohm a segment against kickback on the taps
XL1 VREFN T1 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL2 T1 T2 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL3 T2 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL4 TAP3 T4 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL5 T4 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL6 TAP5 T6 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL7 T6 T7 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA
XL8 T7 VREFP VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ 1.6 kohm, 47 uA

* tap decoupling near the residue load, so the kickback of both pairs cancels
XC3 TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XC5 TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* comparators at -1/4 and +1/4
XS1 VDD VSS RESP RESN TAP3 TAP5 STROBE RDYREF D1 F1 pigmet_subadc_slice
XS2 VDD VSS RESP RESN TAP5 TAP3 STROBE RDYREF D2 F2 pigmet_subadc_slice

* replica reference pair, a ladder of its own
* Its common mode stays off VCM, which is the MDAC's zero level, to keep the kickback there.
XM1 VREFN M1 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM2 M1 M2 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM3 M2 REPREFM VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM4 REPREFM M4 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM5 M4 REPREFP VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM6 REPREFP M6 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM7 M6 M7 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder
XM8 M7 VREFP VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the threshold ladder

* replica signal pair, a quarter of the way from VRP and VRN to the references
* The pair then sits 75 mV either side of its common mode like a slice at its threshold,
* with three quarters of VRP - VRN on top.
XP1 VRP REPSIGP VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XP2 REPSIGP P2 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XP3 P2 P3 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XP4 P3 VREFP VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XN1 VRN REPSIGM VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XN2 REPSIGM N2 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XN3 N2 N3 VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four
XN4 N3 VREFN VSS sky130_fd_pr__res_high_po w=2.85 l=13 $ same segment as the ladders, one of four

* replica decoupling, twice a tap's for two front ends
XCRP1 REPSIGP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCRP2 REPSIGP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCRN1 REPSIGM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCRN2 REPSIGM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCFP1 REPREFP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCFP2 REPREFP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCFM1 REPREFM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end
XCFM2 REPREFM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, one a front end

* replica, two unit front ends joined node for node
* Separate instances draw their mismatch separately; m=2 would share one draw.
XRA VDD VSS REPSIGP REPSIGM REPREFP REPREFM STROBE REPA REPB RDYREF REPSET REPCLR pigmet_subadc_front
XRB VDD VSS REPSIGP REPSIGM REPREFP REPREFM STROBE REPA REPB RDYREF REPSET REPCLR pigmet_subadc_front
.ends pigmet_subadc
