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

The skewed inverters (NMOS 4.5/0.15, PMOS 1.26/1) trip at 0.55 to 0.62 V (tt 0.60, ss_cold 0.56, ss_hot 0.55, ff_cold 0.62, ff_hot 0.57), below the level at which both comparator outputs hang when the input is balanced, 0.72 to 0.74 V at ss_cold and 0.81 to 0.98 V at the other corners (build/scratch/meta_*.sp, schematic, no mismatch, read 0.5 and 1 ns after the strobe). The NAND and the OAI pull-ups switch only in reset and are minimum width, and the OAI's PMOS stack runs in the reverse order of the NAND's, so AI and BI carry equal loads. A decision reaches RDY within 9 ps of the same time whichever output falls (build/scratch/xtry3.py, ±3.5 mV about the trip point at tt, ss_cold and ff_hot).

The replica's signal pair is taken a quarter of the way from VRP and VRN to VREFP and VREFN, so it sits 75 mV either side of 0.8 V like a slice at its threshold and sees three quarters of VRP − VRN on top. Its reference pair comes from a ladder of its own (taps 3 and 5), so its common mode never touches VCM. Each replica input has twice a tap's MIM decoupling.

## Window bench

The window bench is a command bench. It first measures the differential output impedance of the real amplifier and MDAC held in phase 1 (C2 holding the residue in feedback, C1 sampling the output) by an AC run, fits it with R0 in parallel with a capacitor and four series RC branches, and drives the sub-ADC's residue inputs through that network. Then, inside one ngspice run, it trims Vr at 27 °C and 1.62 V from flag counts and measures both windows at the corner's own temperature and supply.

The trip points are found by a 6 mV staircase over ±48 mV and four bisection steps, the last three by a majority of three decisions. The trim then reads the flags at 3.5 mV either side of both trip points. Because the replica's delay depends on the size of its input, the flag count is V-shaped in Vr, so the search comes down from Vr = +30 mV in 6 mV steps, counts a mixed step again with more decisions, and then bisects and interpolates on the upper branch. At the corner a survey at 1.5 mV pitch over ±9 mV finds each window (extended once where a window reaches its end), and passes of nine levels at 0.25 mV pitch, two decisions each, go across each edge until the fit is precise enough, at most five times. The first decision of each transient only settles the bench and is not used. A temperature change inside one run was checked against a separate run at the other temperature with the same seed: the drain currents of two mismatched devices agreed to all printed digits at 27 °C and 125 °C, before and after an alterparam and reset (build/scratch/tempchk.sp).

The window fit is a maximum-likelihood fit of a rectangle blurred by Gaussian noise to the flag counts. It fails when it does not converge, when its covariance is not finite, when the fitted noise is below a quarter of the level pitch (the edges are then not located), or when the standard error of Vp exceeds a tenth of Vp.

## Results

Schematic, nominal sample. Vr is the trimmed VRP − VRN at the bench's pins, which sit behind 50 Ω.

| Corner | Run | Vr trim (mV) | Vp comparator 1 (mV) | Vp comparator 2 (mV) | 2Vp (mV) | Decisions | Transient CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | build/w9_tt | 1.031 | 3.887 | 3.581 | 7.773 | 235 | 45.0 |
| ss_cold | build/mm2_ss_cold (nominal run) | 1.313 | 3.249 | 3.122 | 6.499 | 244 | 50.7 |
| ss_hot | build/w9_ss_hot | 1.313 | 3.004 | 2.941 | 6.008 | 244 | 47.7 |
| ff_cold | build/w9_ff_cold | -0.562 | 3.740 | 3.673 | 7.481 | 249 | 46.8 |
| ff_hot | build/w9_ff_hot | 0.150 | 3.566 | 3.426 | 7.133 | 226 | 40.2 |

The CPU times were taken with three or four other ngspice runs on the machine. The amplifier's AC run adds about 0.5 s. At tt the run takes 45 CPU-seconds, at the limit that the CI budget allows it. Most of the cost is the tightened charge tolerance (about 0.18 s a decision), which the window needs. Over the 42 mismatch runs the transient averaged 49 CPU-seconds, and one sample that needed extra edge passes took 79.

## Mismatch

Twenty fixed-seed samples at each slow corner, schematic, every sample measured.

| Corner | Run | 2Vp (mV) | Smallest Vp (mV) | Samples with 2Vp ≤ 8 mV | Vr trim (mV) |
|---|---|---|---|---|---|
| ss_cold | build/mm2_ss_cold | 4.58 to 10.50 | 2.10 (sample 17) | 13 of 20 | -12.75 to 14.69 |
| ss_hot | build/mm2_ss_hot | 1.88 to 8.92 | 0.92 (sample 20) | 12 of 20 | -12.75 to 14.75 |

No window closed, and every sample meets 2Vp ≤ 14 mV. The trimmed Vr spreads with a standard deviation of 8.9 mV at the pins, so the replica's offset is about 6.6 mV rms at its input. After the trim, the mean Vp of a sample is 3.54 ± 0.82 mV (mean ± standard deviation) at ss_cold and 3.11 ± 0.91 mV at ss_hot. The two comparators of one sample agree within about 1.5 mV, and most of the spread is common to both. The trim holds Vp near 3.5 mV at 27 °C, but the replica's offset, although its mismatch draw is the same at every temperature, moves with temperature. Sample 20 shows it most: Vp 5.25 and 4.65 mV at ss_cold, 0.94 and 0.92 mV at ss_hot, from one trim of 14.1 to 14.4 mV. A replica of lower offset (larger M, or larger input devices) would shrink this drift in proportion, and so would a trim at the corner's temperature, which the tester procedure does not make.

An earlier bench revision with weaker skewed inverters (NMOS 1.5/0.15, PMOS 0.42/1) gave comparators of one sample Vp up to 2.6 times apart at ss_cold (build/mm_ss_cold). Their slow rising edges turned current mismatch into delay mismatch between the slices.

## Crossed corners

Run once from a scratch configuration (build/crossed.toml, not part of the project) that adds these corners to the locked ones. Schematic, nominal sample.

| Corner | Run | Vr trim (mV) | Vp comparator 1 (mV) | Vp comparator 2 (mV) |
|---|---|---|---|---|
| ss, 1.98 V, -40 °C | build/x_ss_hv_cold | 2.000 | 4.204 | 4.118 |
| ss, 1.98 V, 125 °C | build/x_ss_hv_hot | 2.000 | 3.566 | 3.624 |
| ff, 1.62 V, -40 °C | build/x_ff_lv_cold | -0.750 | 3.139 | 3.044 |
| ff, 1.62 V, 125 °C | build/x_ff_lv_hot | -0.656 | 2.726 | 2.923 |
| tt, res high, cap low, -40 °C | build/x_tt_rhcl_cold | 1.313 | 3.887 | 3.553 |
| tt, res high, cap low, 125 °C | build/x_tt_rhcl_hot | 1.313 | 3.079 | 3.056 |
| tt, res low, cap high, -40 °C | build/x_tt_rlch_cold | 0.222 | 4.059 | 3.794 |
| tt, res low, cap high, 125 °C | build/x_tt_rlch_hot | -0.094 | 3.136 | 2.994 |

## Planted fault

With tests/faults/swapped_flags.patch applied to a copy (build/faultcopy), the bench at tt exits with "Vr = 30 mV does not open the window to the target" and prints no vp_mv (build/faultcopy/build/fault_tt), so window_vp turns from met (build/w9_tt) to failed.

## Decision time

doc/plots/decision_time.py runs the sub-ADC at tt, ss_cold and ff_hot with DC inputs, bisects the trip point of slice 2 and of the replica, and then times strobe to RDY from 0.1 to 100 mV above each trip point. It writes doc/plots/decision_time.png and keeps its runs and a table in build/decision_time. The delay stays logarithmic down to 0.1 mV at every corner.

| Input (mV) | tt slice / replica (ps) | ss_cold slice / replica (ps) | ff_hot slice / replica (ps) |
|---|---|---|---|
| 0.1 | 1062 / 1070 | 2255 / 2285 | 834 / 839 |
| 1 | 927 / 932 | 1567 / 1579 | 733 / 736 |
| 10 | 801 / 802 | 1231 / 1233 | 633 / 634 |
| 100 | 699 / 700 | 1090 / 1090 | 544 / 545 |

These come from the schematic with ideal DC sources and no mismatch (build/decision_time).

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
