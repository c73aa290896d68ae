* Pigmet residue amplifier
.subckt pigmet_ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH2
xamp VDD VSS INP INN OUTP OUTN IBIAS CMCTRL VBREF pigmet_ota_core
xcmfb VDD VSS OUTP OUTN VCM VBREF CMCTRL PH1 PH2 pigmet_ota_cmfb
.ends pigmet_ota

* Folded cascode with resistive load
.subckt pigmet_ota_core VDD VSS INP INN OUTP OUTN IBIAS CMCTRL VBREF

* mirror IBIAS in 10 uA units
XMNREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ long unit for mirror accuracy, 10 uA
XMNPB VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA into the PMOS reference
XMPREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ lvt unit, 0.2 V saturation at 1 uA/um

* bias the degenerated folding sources
XMPNF VBNF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 10 uA
XMNFK VBNF VBNC NFK VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ cascode copy at the cascodes' 1 uA/um, matches the fold-node voltage
XMNFR NFK VBNF NFR VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ one eighteenth of a folding source
XRNFR NFR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=42.3 $ eighteen times the folding degeneration

* tail reference for the common-mode feedback
* The reference unit sits under its own cascode, biased through XRTB, so its drain
* voltage matches the tail unit's and channel-length modulation leaves no offset.
XMNTR VBTC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA
XRTB VBREF VBTC VSS sky130_fd_pr__res_high_po W=0.69 L=62 $ 0.3 V at 10 uA, the tail unit's drain margin
XMPTREF TRX VBREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ one tail unit
XMPTRC VBREF VBTC TRX VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ one tail cascode unit

* bias the NMOS cascodes
* The replica cascode sits on a triode device and a copy of the folding degeneration.
XMPBN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 10 uA
XMNBK VBNC VBNC NBY VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ cascode density at 10 uA
XMNBT NBY VBNC NBR VSS sky130_fd_pr__nfet_01v8 W=4.5 L=1 AD=1.305 AS=1.305 PD=9.58 PS=9.58 $ triode, holds the folding source at its saturation edge
XRNB NBR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=42.3 $ eighteen times the folding degeneration

* bias the PMOS cascodes
* Each top source is one resistor unit under the PMOS cascode. The replica runs 8 uA
* through five units in series, so the cascode holds 0.24 V across one unit and 40 uA flows.
XMNBP VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 m=2 AD=0.464 AS=0.464 PD=3.78 PS=3.78 $ 8 uA
XMPBK VBPC VBPC PBY VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 $ cascode density at 8 uA
XRPB1 VDD PB1 VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ top resistor unit
XRPB2 PB1 PB2 VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ top resistor unit
XRPB3 PB2 PB3 VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ top resistor unit
XRPB4 PB3 PB4 VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ top resistor unit
XRPB5 PB4 PBY VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ top resistor unit

* tail under common-mode control
XMPT TX CMCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=29 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 290 uA, the folding less the top current, short for a fast common-mode loop
XMPTC TAIL VBTC TX VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=29 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ same density as XMPTRC

* input pair
XMP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=28 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ gm/Id near 14 at 145 uA
XMP2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=28 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ matches XMP1

* degenerated folding sources
XMNF1 FN VBNF NF1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 m=18 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ 185 uA, short for a low saturation voltage on little drain area
XMNF2 FP VBNF NF2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 m=18 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ matches XMNF1
XRNF1 NF1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=8.7 $ 0.22 V, sets most of the source noise
XRNF2 NF2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=8.7 $ matches XRNF1

* NMOS cascodes
XMNK1 OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ wide for 0.1 V saturation at 0.5 V out
XMNK2 OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ matches XMNK1

* top resistors and PMOS cascodes
XRPS1 VDD SN VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ 0.24 V at 40 uA, quieter than a degenerated source
XRPS2 VDD SP VSS sky130_fd_pr__res_high_po W=0.69 L=11.4 $ matches XRPS1
XMPK1 OUTN VBPC SN VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=8 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ 0.33 uA/um like XMPBK, saturated at 1.1 V out
XMPK2 OUTP VBPC SP VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=8 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ matches XMPK1

* differential load
XRL1 OUTP RMID VSS sky130_fd_pr__res_high_po W=0.69 L=230 $ sets about 40 dB
XRL2 RMID OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=230 $ second half of the load

* Decouple the folding and cascode bias lines. A full step flies one fold node up,
* and its kick through the gate overlaps would move the folding current for several phases.
XMCNF VSS VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 m=12 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ 4 pF, about four times the folding gates
XMCNC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 m=6 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ 2 pF, about five times the cascode gates

* estimated wire load
CwFN FN VSS 3f
CwFP FP VSS 3f
CwTAIL TAIL VSS 3f
CwTX TX VSS 2f
CwOUTP OUTP VSS 5f
CwOUTN OUTN VSS 5f
.ends pigmet_ota_core

* Switched-capacitor common-mode feedback
.subckt pigmet_ota_cmfb VDD VSS OUTP OUTN VCM VBN CMCTRL PH1 PH2

* make the clock complements
XMIN1 PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.189 AS=0.189 PD=1.88 PS=1.88 $ small, drives four gates
XMIP1 PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18 $ twice the NMOS width
XMIN2 PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.189 AS=0.189 PD=1.88 PS=1.88 $ small, drives four gates
XMIP2 PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18 $ twice the NMOS width

* sense the output common mode
XCCP OUTP CMCTRL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 $ 100 fF, a third of the tail gate
XCCN OUTN CMCTRL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 $ matches XCCP

* refresh capacitors
XCSP SAP SBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, half of the sense capacitor
XCSN SAN SBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ matches XCSP

* connect the refresh capacitors in phase 1
XT1N1 SAP PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P1 SAP PH1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N2 SAN PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P2 SAN PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N3 SBP PH1 CMCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P3 SBP PH1B CMCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N4 SBN PH1 CMCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P4 SBN PH1B CMCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size

* charge them to VCM less the tail reference in phase 2
XT2N1 SAP PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P1 SAP PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N2 SAN PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P2 SAN PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N3 SBP PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P3 SBP PH2B VBN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N4 SBN PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P4 SBN PH2B VBN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size

* Leak the feedback gate to its reference through a pseudo-resistor, so that an
* operating point starts it at the tail bias instead of wherever a floating node lands.
XMPLK1 CMCTRL CMCTRL LKM LKM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum width, leaks below a nanoampere
XMPLK2 VBN VBN LKM LKM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ back to back with XMPLK1

* estimated wire load
CwCMCTRL CMCTRL VSS 3f
.ends pigmet_ota_cmfb
