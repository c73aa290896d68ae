Pigmet sub-ADC decision-time window
.control
set num_threads=1
.endc

.param vdd=1.8

* staircase timing, steps change in the middle of phi2
.param period=50n shift=12.5n edge=0.5n
.param coarse=4m span1=48m fine=1m span2=10m repeat=3
.param centre1=-0.15 centre2=0.15
.param split1={(2*span1/coarse+2)*period-shift}
.param split2={(2*span2/fine+2)*repeat*period-shift}
.csparam half={vdd/2}
.csparam back={coarse/2}
.csparam skip1={period}
.csparam skip2={split1}
.csparam stop1={(2*(2*span1/coarse+2)+1)*period}
.csparam stop2={(2*(2*span2/fine+2)*repeat+1)*period}

* Input noise per decision, one Gaussian draw each strobe. The input quad shows 10 nV/rtHz
* at its integration bias (.noise at tt, 124 uA a side), integrated over 1/(2 Tint) = 5 GHz
* with Tint about 100 ps, so 0.7 mV rms differential.
.param noise=0.7m

* supplies and references
VDD vdd 0 {vdd}
VREFP refp 0 1.1
RREFP refp vrefp 50
VREFN refn 0 0.5
RREFN refn vrefn 50
VCM cm 0 0.8
RCM cm vcm 50
VRP rp 0 0.88
RRP rp vrp 50
VRN rn 0 0.72
RRN rn vrn 50

* strobe: 20 MHz clock through 50 ohm and an inverter pair of kit-cell size
VCK ck 0 pulse(0 {vdd} {period-0.5n} 0.5n 0.5n {period/2-0.5n} {period})
RCK ck ck1 50
XCKN1 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCKP1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN2 strobe ck2 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XCKP2 strobe ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* residue staircase around each threshold
* The first pass steps coarse once a strobe, the second fine with repeat strobes a step.
.param pass=1
.param step={pass==1 ? coarse : fine}
.param dwell={pass==1 ? period : repeat*period}
.param halfspan={pass==1 ? span1 : span2}
.param split={pass==1 ? split1 : split2}
BSTAIR stair 0 V = time < {split}
+ ? {centre1-halfspan-step} + {step}*(floor((time+{shift})/{dwell}) - 1 + min(((time+{shift})/{dwell} - floor((time+{shift})/{dwell}))*{dwell/edge}, 1))
+ : {centre2-halfspan-step} + {step}*(floor((time-{split})/{dwell}) - 1 + min(((time-{split})/{dwell} - floor((time-{split})/{dwell}))*{dwell/edge}, 1))
VNOISE noisy stair trrandom(2 {period} {period-shift} {noise} 0)

* residue drive, 1 kohm and 1 pF per side for the OTA output in amplify
BSP sp 0 V = 0.8 + v(noisy)/2
BSN sn 0 V = 0.8 - v(noisy)/2
RSP sp resp 1k
RSN sn resn 1k
CRP resp 0 1p
CRN resn 0 1p

XDUT vdd 0 resp resn vrefp vrefn vcm vrp vrn strobe d1 d2 f1 f2 pigmet_subadc

* bridge inputs
CD1 d1 0 5f
CD2 d2 0 5f
CF1 f1 0 5f
CF2 f2 0 5f

.control
save strobe stair d1 d2 f1 f2

* locate each threshold with the coarse staircase
tran 5n $&stop1
let edge1 = 99
let edge2 = 99
meas tran edge1 find v(stair) when v(d1)=$&half rise=1 td=$&skip1
meas tran edge2 find v(stair) when v(d2)=$&half rise=1 td=$&skip2
if edge1 > 1
  echo window: comparator 1 never switched in the coarse pass
  quit 1
end
if edge2 > 1
  echo window: comparator 2 never switched in the coarse pass
  quit 1
end

* centre the fine staircase half a coarse step below the first level that switched
let centre1 = edge1 - back
let centre2 = edge2 - back
echo "window: thresholds near $&centre1 V and $&centre2 V"
alterparam pass=2
alterparam centre1=$&centre1
alterparam centre2=$&centre2
reset
tran 5n $&stop2
wrdata window_flags.txt v(strobe) v(stair) v(f1) v(f2) v(d1) v(d2)
echo "window: fine pass written"
.endc
.end
