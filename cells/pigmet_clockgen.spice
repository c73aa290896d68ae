* Pigmet two-phase clock generator
.subckt pigmet_clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB STROBE STROBEB

* clock input
Xcinn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first load on the bench clock
Xcinp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first load on the bench clock
Xcbufn clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the inverted branch
Xcbufp clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the inverted branch

* Delay the phases behind the strobe by about 2 ns (1.6 to 3.5 ns over the corners). The
* comparators then decide while phase 2 still holds the residue in closed loop, instead of
* while the MDAC's switches open and C1 joins the output.
Xrda clkb cda VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ about 0.5 ns with the cap below
Xcda cda VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF
Xdaan cdab cda VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xdaap cdab cda VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xdabn cdb cdab VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xdabp cdb cdab VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge
Xrdb cdb cdc VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ second stage of the same size
Xcdb cdc VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF
Xdban cdcb cdc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xdbap cdcb cdc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xdbbn clkbd cdcb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a phase gate and the inverter below
Xdbbp clkbd cdcb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a phase gate and the inverter below
Xdcn clkid clkbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one inverter behind, as at the input
Xdcp clkid clkbd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one inverter behind, as at the input

* phase 1 gate, enabled once the other phase is gone
Xnor1na n1 clkbd VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two-high PMOS stack
Xnor1nb n1 fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two-high PMOS stack
Xnor1pa n1 clkbd nor1_x VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two-high PMOS stack
Xnor1pb nor1_x fb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two-high PMOS stack
Xbufa1n n1b n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input stage
Xbufa1p n1b n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ input stage
Xbufb1n e1 n1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives early driver and delay
Xbufb1p e1 n1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives early driver and delay

* early phase 1
Xdrveb1n PH1EB e1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 fF of gates
Xdrveb1p PH1EB e1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 60 fF of gates
Xdrve1n PH1E PH1EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top-plate switches, about 80 fF
Xdrve1p PH1E PH1EB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top-plate switches, about 80 fF

* late phase 1, falls after the early copy
Xrel1 e1 el1 VSS sky130_fd_pr__res_high_po w=0.35 l=4 $ about 0.3 ns with the cap below
Xcel1 el1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xela1n el1b el1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xela1p el1b el1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xelb1n e1d el1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xelb1p e1d el1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge
Xlate1na p1n e1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stretches only the falling edge
Xlate1nb p1n e1d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stretches only the falling edge
Xlate1pa p1n e1 late1_x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stretches only the falling edge
Xlate1pb late1_x e1d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stretches only the falling edge
Xdrv1n PH1 p1n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate inputs and OTA switches
Xdrv1p PH1 p1n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate inputs and OTA switches
Xdrvb1n PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS halves of transmission gates
Xdrvb1p PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS halves of transmission gates

* delay phase 1 before the other phase may rise
Xrnv1 PH1 nv1 VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ sets most of the 1 ns non-overlap
Xcnv1 nv1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xnva1n nv1b nv1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xnva1p nv1b nv1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xnvb1n fb1 nv1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xnvb1p fb1 nv1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge

* phase 2 gate, enabled once the other phase is gone
Xnor2na n2 clkid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two-high PMOS stack
Xnor2nb n2 fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two-high PMOS stack
Xnor2pa n2 clkid nor2_x VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two-high PMOS stack
Xnor2pb nor2_x fb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two-high PMOS stack
Xbufa2n n2b n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input stage
Xbufa2p n2b n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ input stage
Xbufb2n e2 n2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives early driver and delay
Xbufb2p e2 n2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives early driver and delay

* early phase 2
Xdrveb2n PH2EB e2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 fF of gates
Xdrveb2p PH2EB e2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 60 fF of gates
Xdrve2n PH2E PH2EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top-plate switches, about 80 fF
Xdrve2p PH2E PH2EB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top-plate switches, about 80 fF

* late phase 2, falls after the early copy
Xrel2 e2 el2 VSS sky130_fd_pr__res_high_po w=0.35 l=4 $ about 0.3 ns with the cap below
Xcel2 el2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xela2n el2b el2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xela2p el2b el2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xelb2n e2d el2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xelb2p e2d el2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge
Xlate2na p2n e2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stretches only the falling edge
Xlate2nb p2n e2d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stretches only the falling edge
Xlate2pa p2n e2 late2_x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stretches only the falling edge
Xlate2pb late2_x e2d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stretches only the falling edge
Xdrv2n PH2 p2n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate inputs and OTA switches
Xdrv2p PH2 p2n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate inputs and OTA switches
Xdrvb2n PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS halves of transmission gates
Xdrvb2p PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS halves of transmission gates

* delay phase 2 before the other phase may rise
Xrnv2 PH2 nv2 VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ sets most of the 1 ns non-overlap
Xcnv2 nv2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xnva2n nv2b nv2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input edge
Xnva2p nv2b nv2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, slow input edge
Xnvb2n fb2 nv2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores the edge
Xnvb2p fb2 nv2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ restores the edge

* strobe follows the undelayed clock
Xstbbn STROBEB clki VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 30 fF
Xstbbp STROBEB clki VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF
Xstbn STROBE STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sub-ADC input about 20 fF plus wire
Xstbp STROBE STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sub-ADC input about 20 fF plus wire

* estimated wire load
Cwph1 PH1 VSS 10f
Cwph2 PH2 VSS 10f
Cwph1e PH1E VSS 6f
Cwph2e PH2E VSS 6f
Cwph1b PH1B VSS 6f
Cwph2b PH2B VSS 6f
Cwph1eb PH1EB VSS 4f
Cwph2eb PH2EB VSS 4f
Cwstrobe STROBE VSS 6f
Cwstrobeb STROBEB VSS 3f
Cwclkbd clkbd VSS 3f
Cwclkid clkid VSS 3f

.ends pigmet_clockgen
