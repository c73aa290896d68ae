# Sub-ADC notes

These notes cover the quantizer of the sub-ADC (pigmet_subadc) and its window bench. Every figure comes from the schematic and names the run folder under build/ that made it.

## Design

Each quantizer slice is a StrongARM comparator with a signal pair on the residue and a reference pair on two taps of the threshold ladder, followed by a ready detector, a symmetric arbiter and hold latches for d and f. The replica is two unit front ends (comparator, ready detector and the two decision buffers) joined node for node, so it is an exact copy of a slice front end at twice the width (M = N = 2) with two independent mismatch draws.

| Cell | Contents |
|---|---|
| pigmet_subadc_strongarm | StrongARM with signal and reference pairs, unchanged device list |
| pigmet_subadc_xnor | Ready detector: skewed inverters on OUTA and OUTB, NAND2 and OAI21 forming an XNOR, output inverter, so RDY rests low and rises at a decision |
| pigmet_subadc_front | Comparator, ready detector and the two buffers that feed the d latch |
| pigmet_subadc_slice | Front end, d latch, NAND arbiter gated by STROBE, f latch |
| pigmet_subadc | Ladder, tap decoupling, two slices, the replica's input networks and decoupling, two replica front ends |

The skewed inverters (NMOS 4.5/0.15, PMOS 1.26/1) trip at 0.56 to 0.62 V (tt 0.60, ss_cold 0.56, ff_cold 0.62, ff_hot 0.57), below the metastable common mode of the comparator outputs, which is 0.73 V at ss_cold and 0.81 to 0.98 V elsewhere (build/scratch/meta_*.sp and build/scratch/trip_s3_*.sp, schematic, no mismatch). The NAND and the OAI pull-ups switch only in reset and are minimum width, and the OAI's PMOS stack runs in the reverse order of the NAND's, so AI and BI carry equal loads. A decision reaches RDY within 2 to 9 ps of the same time whichever output falls (build/scratch/xtry3.py, ±3.5 mV about the trip point at tt, ss_cold and ff_hot).

The replica's signal pair is taken a quarter of the way from VRP and VRN to VREFP and VREFN, so it sits 75 mV either side of 0.8 V like a slice at its threshold and sees three quarters of VRP − VRN on top. Its reference pair comes from a ladder of its own (taps 3 and 5), so its common mode never touches VCM. Each replica input has twice a tap's MIM decoupling.

## Window bench

The window bench is a command bench. It first measures the differential output impedance of the real amplifier and MDAC held in phase 1 (C2 holding the residue in feedback, C1 sampling the output) by an AC run, fits it with R0 in parallel with a capacitor and four series RC branches, and drives the sub-ADC's residue inputs through that network. Then, inside one ngspice run, it trims Vr at 27 °C and 1.62 V from flag counts and measures both windows at the corner's own temperature and supply.

The trim reads the flags at 3.5 mV either side of both trip points. Because the replica's delay depends on the size of its input, the flag count is V-shaped in Vr, so the search comes down from Vr = +40 mV in 8 mV steps and then bisects and interpolates on the upper branch. A temperature change inside one run was checked against a separate run at the other temperature with the same seed: the drain currents of two mismatched devices agreed to all printed digits at 27 °C and 125 °C, before and after an alterparam and reset (build/scratch/tempchk.sp).

The window fit is a maximum-likelihood fit of a rectangle blurred by Gaussian noise to the flag counts. It fails when it does not converge, when its covariance is not finite, when the fitted noise is below a quarter of the level pitch (the edges are then not located), or when the standard error of Vp exceeds a tenth of Vp.

## Results

Schematic, nominal sample. Vr is the trimmed VRP − VRN at the bench's pins, which sit behind 50 Ω.

| Corner | Run | Vr trim (mV) | Vp comparator 1 (mV) | Vp comparator 2 (mV) | 2Vp (mV) | Decisions | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | build/w9_tt | 1.031 | 3.887 | 3.581 | 7.773 | 235 | 45.0 |
| ss_cold | build/mm2_ss_cold (nominal run) | 1.313 | 3.249 | 3.122 | 6.499 | 244 | see its log |
| ss_hot | build/w9_ss_hot | 1.313 | 3.004 | 2.941 | 6.008 | 244 | 47.7 |
| ff_cold | build/w9_ff_cold | -0.562 | 3.740 | 3.673 | 7.481 | 249 | 46.8 |
| ff_hot | build/w9_ff_hot | 0.150 | 3.566 | 3.426 | 7.133 | 226 | 40.2 |

The CPU times were taken with three or four other ngspice runs on the machine. The amplifier's AC run adds about 0.5 s.

With 20 fixed-seed mismatch samples at ss_cold (build/mm2_ss_cold), every sample measured, 2Vp ran from 4.58 to 10.50 mV and the smallest Vp was 2.10 mV, so no window closed. 13 of the 20 samples met the 8 mV stretch goal. The two comparators of one sample now agree within about 1 mV, and most of the spread is common to both: the trim holds Vp near 3.5 mV at 27 °C, but the replica's offset, although its mismatch draw is the same, moves with temperature.

## Decision time

doc/plots/decision_time.py runs the sub-ADC at tt, ss_cold and ff_hot with DC inputs, bisects the trip point of slice 2 and of the replica, and then times strobe to RDY from 0.1 to 100 mV above each trip point. It writes doc/plots/decision_time.png and keeps its runs and a table in build/decision_time. The delay stays logarithmic down to 0.1 mV at every corner, and the replica follows the slice within a few picoseconds except below 0.3 mV at ss_cold, where it is up to 14 ps slower.

## Failures met

| Run | Failure | Cause | Fix |
|---|---|---|---|
| build/scratch/meta_*.sp | First stage of the ready detector tripped at 0.70 V at ff_cold | NMOS 1/0.15 against PMOS 0.42/0.6 | NMOS 1.5/0.15, PMOS 0.42/1: 0.57 to 0.66 V |
| build/w1_tt | Flags scattered over 10 to 25 mV with no clear window | The transient's default tolerances let the ready edges of slice and replica wander by 10 to 60 ps between decisions, against a slope near 35 ps per e-fold of input | chgtol = 1e-16: the edges then agree within about 1 ps with a run at a 10 ps maximum step (build/scratch/exp_*.sp) |
| study in build/scratch/study2.py | Least-squares fits of sparse flag counts returned Vp on a 0.125 mV grid with an infinite or understated covariance | Weighted least squares on clipped binomial weights, noise collapsing to zero | Maximum-likelihood fit with the covariance from the Fisher information |
| build/w2_tt | Trim walked to ever more negative Vr | The window is V-shaped in Vr about the replica's trip point, and the search assumed it rising | Scan down from +40 mV, then refine on the upper branch |
| build/w3_ss_cold | Impedance fit missed by 0.107 | Three RC branches do not follow the ss_cold impedance above 10 GHz | Four branches and a few starting ladders |
| build/w3_ff_hot, build/w4_ss_cold | Vp 5.96 and 6.31 mV at ff_hot, 2.63 mV at ss_cold, although the replica tracked the slice within a few picoseconds in DC | The trip points came from a 3 mV staircase, and a trip point a few millivolts off flattens the trim's flag count, so the trim landed anywhere within a few millivolts of its target | Bisect the trip points after the staircase, majority of three in the last steps |
| build/w5_ss_hot | Trim scanned past the closed part of the V to -32 mV | A 2-of-4 count at one step read as half, and 8 mV steps can step over the region where fewer than half the target decisions flag | 6 mV steps, and a mixed count is counted again with more decisions |
| build/w5_ss_cold, build/w6_ss_cold, build/x_ss_trim | Vp at ss_cold 0.65 times Vp at ss, 27 °C, and every window centred about 2 mV below its trip point | The ready detector reached RDY 46 ps (tt) to 54 ps (ss_cold) later when OUTB fell than when OUTA fell (build/scratch/xsize.py). The slow rising edges of the skewed inverters turned the OAI21's series PMOS order and the NAND's stack into a direction-dependent delay. The replica always decides one way, so the window's two edges were unequal and scaled with the corner's time constant | Minimum-width NAND and OAI pull-ups, which only act in reset, and the OAI's PMOS stack in the reverse order of the NAND's: both directions within 4 ps at tt, ss_cold and ff_hot |
