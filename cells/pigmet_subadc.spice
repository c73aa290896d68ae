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
* estimated wire load
CwX X VSS {1f*scale}
CwY Y VSS {1f*scale}
CwA OUTA VSS {1.5f*scale}
CwB OUTB VSS {1.5f*scale}
.ends pigmet_subadc_strongarm

* Two-input NAND
.subckt pigmet_subadc_nand VDD VSS A B Y scale=1
* series pull-down at twice the inverter width
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.244*scale} as={0.244*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={0.84*scale} l=0.15 ad={0.244*scale} as={0.244*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={0.84*scale} l=0.15 ad={0.244*scale} as={0.244*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={0.84*scale} l=0.15 ad={0.244*scale} as={0.244*scale} pd={2*(0.84*scale+0.29)} ps={2*(0.84*scale+0.29)}
.ends pigmet_subadc_nand

* Two-input NOR
.subckt pigmet_subadc_nor VDD VSS A B Y
* latch gate, speed uncritical
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pigmet_subadc_nor

* Inverter
.subckt pigmet_subadc_inv VDD VSS A Y
* kit inv_1 sizes, enough for the bridge load
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pigmet_subadc_inv

* Quantizer slice: decision, ready detector, arbiter and hold latches
.subckt pigmet_subadc_slice VDD VSS RESP RESN REFP REFM STROBE RDYREF D F
XCMP VDD VSS RESP RESN REFP REFM STROBE OUTA OUTB pigmet_subadc_strongarm scale=1

* ready detector
* Both StrongARM outputs rest high, so a NAND does the work of the XNOR. The second NAND has
* its inputs swapped and only balances the load of the stacked inputs.
XRDY VDD VSS OUTA OUTB RDY pigmet_subadc_nand scale=1
XRDYD VDD VSS OUTB OUTA RDYD pigmet_subadc_nand scale=1

* buffer the outputs
* The latches must not load the comparator directly: their gate capacitance depends on the
* last decision and gave about 10 mV of hysteresis.
XIA VDD VSS OUTA SETD pigmet_subadc_inv
XIB VDD VSS OUTB CLRD pigmet_subadc_inv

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

* estimated wire load
CwRDY RDY VSS 2f
CwG GRANT VSS 1f
CwGR GRANTREF VSS 1f
.ends pigmet_subadc_slice

* threshold ladder, about 7.6 kohm a segment, 10 uA from the references
XL1 VREFN T1 VSS sky130_fd_pr__res_high_po w=1 l=22
XL2 T1 T2 VSS sky130_fd_pr__res_high_po w=1 l=22
XL3 T2 TAP3 VSS sky130_fd_pr__res_high_po w=1 l=22
XL4 TAP3 T4 VSS sky130_fd_pr__res_high_po w=1 l=22
XL5 T4 TAP5 VSS sky130_fd_pr__res_high_po w=1 l=22
XL6 TAP5 T6 VSS sky130_fd_pr__res_high_po w=1 l=22
XL7 T6 T7 VSS sky130_fd_pr__res_high_po w=1 l=22
XL8 T7 VREFP VSS sky130_fd_pr__res_high_po w=1 l=22

* tap decoupling near the residue load, so the kickback of both pairs cancels
XC3 TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC5 TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* comparators at -1/4 and +1/4
XS1 VDD VSS RESP RESN TAP3 TAP5 STROBE RDYREF D1 F1 pigmet_subadc_slice
XS2 VDD VSS RESP RESN TAP5 TAP3 STROBE RDYREF D2 F2 pigmet_subadc_slice

* replica delay block
XREP VDD VSS VRP VRN VCM VCM STROBE REPA REPB pigmet_subadc_strongarm scale=1 pair=2.5
XREPRDY VDD VSS REPA REPB RDYREF pigmet_subadc_nand scale=23 $ sets the replica delay, Vp near 3 mV at tt in the converter; 2 steps either way move Vp by a factor of 2 or more

* estimated wire load
CwT3 TAP3 VSS 5f
CwT5 TAP5 VSS 5f
CwRR RDYREF VSS 4f
.ends pigmet_subadc
