# Sizing method

The sizing of a block rests on three parts of taysize: the measured mismatch constant, first-cut sizes from equations, and a damped step down the safety distance. This note describes each. The sizing loop on extracted netlists, which joins them, is not built yet.

## Mismatch constant

The offset rows are estimated from the Pelgrom relation, so the sizing needs the threshold mismatch constant of the kit's devices. We measure it ourselves with `bin/taysize mismatch` rather than copy it from the model cards, so that the figure is the one that a gate voltage actually shows under the kit's mismatch models.

Each sample is one ngspice process with its own seed (seeds 1001 to 1400), at tt and 27 C with the kit's mismatch section. It holds a pair of diode-connected sg13_lv_nmos and a pair of sg13_lv_pmos at each of three square gate areas, 1, 4 and 16 um2, fed equal currents of 100 nA (nmos) and 50 nA (pmos) per square. The offset of a pair is the difference of its two gate voltages. We fit sigma^2 = k / (W L) to the three areas of each kind by least squares, each area weighted by its samples less one. Lengths of 1 um or more keep the absolute width and length draws of the model under 0.5% of the constant.

We quote the one-device constant A, so that one device's threshold has sigma A / sqrt(W L) and a pair's difference sqrt(2) A / sqrt(W L). The table is from the run `JOBS=3 bin/taysize mismatch`, which wrote sizing/mismatch.txt.

| kind | A (mV um) | pair constant (mV um) | kit's delvto parameter (mV um) | pairs measured | standard error of A |
| --- | --- | --- | --- | --- | --- |
| sg13_lv_nmos | 3.818 | 5.399 | 3.9 | 1200 | 2.0% |
| sg13_lv_pmos | 2.243 | 3.172 | 2.2 | 1200 | 2.0% |

Both constants lie within 10% of the kit's parameter, which tests/test_mismatch.py checks against the kit's model file. The nmos figure sits 2.1% low because a threshold draw of the nmos model moves its gate voltage at fixed current by only about 0.96 of the draw. A constant reported in the pair convention would be 41% high and fails that test.

## First cut

The sizing loop starts from sizes that a few equations give. `taysize firstcut senseamp` writes those first-cut sizes of the sense amplifier to build/firstcut/senseamp.sizes, in the format of the cell's sizes file, and writes a table of them beside the committed sizes to build/firstcut/senseamp.md. It never changes the cell's own sizes file. This note states each equation once, with its symbols and the numbers that it gives.

### Inputs

The command reads only files of the project. No limit, corner or load is typed into the code.

| input | where it comes from | what the equations take from it |
| --- | --- | --- |
| limits and corners | the locked limits file of the sense amplifier | the offset_sigma, offset_spread, delay and kickback rows, and the process, vdd and temp of each corner |
| mismatch constants | sizing/mismatch.txt, written by `taysize mismatch` | A_n and A_p, one-device constants in mV um |
| offset shares | the offset budget study's table | the input-referred share of the nmos and pmos latch devices |
| loads | the decide bench | the bitline capacitance C_BL, the output load C_Q and the input split dV_in |
| committed sizes | the cell's sizes file | the instance list, and the right-hand side of the table |

`--out FILE` writes the sizes elsewhere and the table beside them, with the name ending .md. `--limits FILE` and `--constants FILE` take other inputs, which the tests use.

Every size takes a target margin of 10% inside its limit, the same margin as the safety distance of the sizing loop.

### Device figures

The equations need a handful of device figures, and none is a number typed into the code. The command runs one ngspice deck for each corner of the delay and kickback rows, five in all, side by side in build/runs/firstcut/CORNER/. Each deck loads the kit's corner section (`.lib cornerMOSlv.lib mos_ss` and so on) at the corner's temperature and supply from the limits file. Its unit devices are sg13_lv_nmos and sg13_lv_pmos of two fingers of 1 um, so that a drain is shared as in the cell's multi-finger devices. The PSP model in ngspice gives its operating-point values through `@n.xNAME.nsg13_lv_nmos[...]`, and the deck prints each figure as `name = number`.

| figure | device and bias | PSP values used |
| --- | --- | --- |
| gm_n, gm_p per um | latch devices with gate and drain at V_DD/2 and the source at its rail | gm |
| gate capacitance per um | the same devices | cgg + cgsol + cgdol |
| drain capacitance per um | the same devices | cdd + cjd + cgdol |
| V_TN and source capacitance per um | latch nmos with gate and drain at V_DD and 1 uA per um drawn from its source, the source at X as the device turns on | vth, css + cjs + cgsol |
| V_TP | latch pmos at V_DD/2 | vth |
| tail current per um | gate at V_DD, TAIL at V_DD/2 | ids |
| input C_gs and drain capacitance per um | gate and drain at V_DD, source at V_DD/2, halfway down the fall of TAIL | cgs + cgsol, cdd + cjd + cgdol |
| C_ov, C_ox and V_TP of the isolation device | pmos with its drain and source at V_DD, gate at 0 (on) and at V_DD (off) | cgsol averaged over on and off, cgg when on over the drawn area, vth |
| hold capacitance per um | nmos of the hold length with its gate at V_DD and the rest at 0 | cgg + cgsol + cgdol |
| gm/ID against current per um | input device with the drain at V_DD/2, gate swept from V_DD/4 to V_DD | gm / ids |
| R_rst, R_out in Ohm um | pmos with its gate at 0 charging its drain from 0 to 0.9 V_DD and to V_DD/2 | the integral of dV / I from a DC sweep |

The latch nmos figures come at four lengths, 0.13, 0.26, 0.52 and 1.04 um, and the equations interpolate between them. The kit's nmos has a strong reverse short-channel effect, so at half the supply a device of 0.26 um conducts far more than one of 0.13 um. In the run of `bin/taysize firstcut senseamp` the ss_cold threshold falls from 0.577 V at 0.13 um to 0.498 V at 0.26 um, and gm per um rises from 37 to 115 uS.

The isolation device's intrinsic gate capacitance at 0.13 um is about 4.5 fF per um2 of drawn area in the same run, far below the 17.5 fF/um2 that the kit's 1.97 nm pmos oxide gives (the sense amplifier note, Hand sizing). So we take C_ox from the device at its own length and not from the oxide thickness.

Two figures pick the corners. The delay corner is the corner of the delay row where the unit latch time constant, (C_g + C_d) / gm of an nmos and a pmos of equal width at the minimum length, is longest. The kickback corner is the corner of the kickback row where one um of isolation width gives the largest bitline step. The run of `bin/taysize firstcut senseamp` gives these figures.

| corner | unit latch C/gm (ps) | unit kickback (mV/um) |
| --- | --- | --- |
| tt | 12.92 | 38.30 |
| ss_cold | 59.14 | 31.70 |
| ss_hot | 27.26 | 32.05 |
| ff_cold | 7.39 | 45.00 |
| ff_hot | 6.80 | 45.11 |

So ss_cold sets the delay equations and ff_hot the kickback equation. The two fast corners share the largest supply and differ by 0.2% in kickback, the hot one having the lower pmos threshold.

### Wiring

The first routed layout had about 9 fF of wiring on each of X and Y in the CI run of commit 59ba82a (the sense amplifier note, Results), most of it side coupling between neighbouring Metal4 trunks. The compact floorplan of the plan routes X, Y, LN and RN locally on Metal1 to Metal3 and keeps Metal4 for the ports and SAE. We assume 2 fF on each of X, Y, LN, RN, INP and INN, which is a local route of about 10 um at about 0.2 fF/um. The extraction of the first compact layout should replace this figure.

### Equations

The numbers below are from `bin/taysize firstcut senseamp` with A_n = 3.818 mV um and A_p = 2.243 mV um.

#### Input pair

The offset target is the tighter of the sigma row and the spread row over three, less the margin,

    sigma_t = (1 - 0.10) * min(sigma_max, spread / 3) = 0.9 * min(8, 24 / 3) = 7.2 mV

We give the input pair 60% of the variance, the nmos latch pair 35% and the pmos latch pair 5%. The offset budget study puts every other device below a share of 0.02, which is far under 0.1% of the variance. The input pair's sigma is sqrt(0.6) sigma_t = 5.577 mV, and with the one-device constant

    W L = 2 A_n^2 / sigma_in^2 = 2 * 3.818^2 / 5.577^2 = 0.937 um2

We take it at the minimum length, 0.13 um, so that gm / I stays high, which asks for 7.21 um. The fingers are an even count, because the compact floorplan interdigitates the pair, of at most 2 um each, and the finger width is rounded up to the grid. That gives four fingers of 1.81 um. The study gives the input device itself a share of 0.98, which we round to 1.

#### Latch nmos and pmos offset areas

A latch nmos's threshold reaches the input times its share s_n = 0.68, so

    W L = 2 (s_n A_n)^2 / sigma_n^2,  sigma_n = sqrt(0.35) * 7.2 = 4.260 mV,  W L = 0.743 um2

The latch pmos takes the smallest width whose contribution stays within its 5%, with s_p = 0.14 and sigma_p = 1.610 mV, which gives 0.076 um2, or 0.59 um at the minimum length.

#### Delay split

The delay budget at ss_cold is (1 - 0.10) * 400 ps = 360 ps. We split it into integration 25% (90 ps), regeneration 50% (180 ps) and output 25% (90 ps). Regeneration takes the largest share because at ss_cold the two thresholds nearly fill the supply and the latch regenerates near weak inversion.

#### Integration and tail

Integration lasts until the latch pmos turn on. First X and Y fall by V_TN until the latch nmos conduct, and then X and LN fall together until LN is V_TP below the supply. Each side carries half the tail current, so

    t_int = 2 (C_X V_TN + (C_X + C_LN) V_TP) / I_T

The first term alone, 2 C_X V_TN / I_T, leaves out the descent of LN and RN, which here is the larger part of the charge, 12.1 fC a side against 5.2 fC for the fall of X. C_X is the input device's drain, the latch nmos's source, the X reset device's drain and 2 fF of wiring, 10.46 fF. C_LN is given below, 12.63 fF. With V_TN = 0.498 V at the latch nmos's length and V_TP = 0.526 V, I_T = 386 uA. The tail at 205.6 uA per um then needs 1.88 um, drawn as one finger.

#### Regeneration, latch and reset devices

Integration leaves an imbalance of

    dV_0 = (gm / I_D) V_TN dV_in

between the two sides, with gm / I_D of the input device at its current per um, I_T / (2 W_in) = 26.8 uA per um, where the sweep gives 9.73 per V. With the bench's split of 50 mV, dV_0 = 242 mV. The latch must grow it to half the supply in t_reg, so

    tau = C_LN / (gm_n + gm_p) <= t_reg / ln(V_DD / (2 dV_0))

When dV_0 exceeds V_DD / (2e), as here, the logarithm falls below one and we take one, so tau may be 180 ps. The linear model is optimistic at ss_cold, and the offset area sets the latch nmos in the end.

C_LN is the latch nmos's drain and the other latch nmos's gate, the same for the pmos, the LN reset device's drain, the output inverter's gates and 2 fF of wiring. The latch nmos takes its offset area at the length where this time constant is shortest, scanned on the 10 nm grid from 0.13 to 1.04 um. If tau is still too long there, it is widened at that length until tau holds. Here the shortest time constant is 36.7 ps at 0.26 um, well inside 180 ps, so the latch nmos is 2.86 um by 0.26 um, set by its offset area.

The reset devices restore LN and X to 90% of the supply within a reset time equal to the delay budget, 360 ps, since the bitlines need at least as long to precharge for the next read. A pmos charging a node C from 0 takes C R / W, with R the integral of dV / I per um, 10.35 kOhm um at ss_cold. The reset device's own drain counts in C, so

    W_rst = C_other R / (t_rst - C_d,p R)

This gives 0.36 um for LN and 0.30 um for X. The latch, reset and tail widths load one another, so the command solves them together and fails unless they settle within 100 passes.

#### Output inverters

The output pmos lifts Q from 0 to half the supply. LN falls about as slowly as Q rises, and an inverter driven by such a ramp takes about twice its step delay, so the step delay takes half of the output share, 45 ps. With R_out = 4.63 kOhm um for the rise to V_DD/2,

    W_p = R_out C_Q / (t_step - R_out (C_d,p + C_d,n / 2)) = 0.57 um

The nmos is half the pmos, 0.29 um.

#### Isolation

When an isolation device opens, it releases its overlap charge and about half its channel charge onto the bitline,

    dV_BL = (C_ov W V_DD + C_ox W L (V_DD - |V_TP|) / 2) / C_BL

At ff_hot this is 45.1 mV per um of width on the bench's 20 fF. The budget is the kickback row less the margin, 18 mV, and we take the largest width that it allows, rounded down to the grid and never under 0.15 um. A wider device shortens the input time constant of design review finding R2. That gives 0.39 um.

#### Hold capacitors

When TAIL falls, the floating input gate follows it by C_gs / (C_gs + C_rest), with C_rest everything else on the input node. We ask the gate to keep two thirds of the fall as overdrive, so C_rest = 2 C_gs. The input device's C_gs at ss_cold is 4.04 fF, and the isolation drain and 2 fF of wiring supply part of C_rest, which leaves 5.84 fF for the hold capacitor. We draw it at 0.50 um, about four times the minimum length, so that its gate rather than its contacts fills its footprint, and at 6.30 fF per um that is 0.93 um. A larger hold capacitor also loads the bitline and slows the input's time constant (design review findings R2 and R3), which is why we stop at two thirds.

### First cut against the committed sizes

The table is from `bin/taysize firstcut senseamp`, which also prints every device figure and quantity above.

| instance | first cut fw x nf (um) | total (um) | length (um) | committed fw x nf (um) | total (um) | length (um) | set by |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MPISO_L, MPISO_R | 0.39 x 1 | 0.39 | 0.13 | 0.15 x 1 | 0.15 | 0.13 | kickback budget |
| MNCAP_L, MNCAP_R | 0.93 x 1 | 0.93 | 0.50 | 0.50 x 2 | 1.00 | 0.50 | kept overdrive |
| MNIN_L, MNIN_R | 1.81 x 4 | 7.24 | 0.13 | 1.00 x 8 | 8.00 | 0.13 | offset, input share |
| MNTAIL | 1.88 x 1 | 1.88 | 0.13 | 1.00 x 2 | 2.00 | 0.13 | integration time |
| MNLAT_L, MNLAT_R | 1.43 x 2 | 2.86 | 0.26 | 1.00 x 2 | 2.00 | 0.26 | offset, latch share, fastest length |
| MPLAT_L, MPLAT_R | 0.59 x 1 | 0.59 | 0.13 | 0.30 x 1 | 0.30 | 0.13 | offset, latch pmos share |
| MPRST_L, MPRST_R | 0.37 x 1 | 0.37 | 0.13 | 0.30 x 1 | 0.30 | 0.13 | reset time of LN |
| MPRSTX_L, MPRSTX_R | 0.31 x 1 | 0.31 | 0.13 | 0.30 x 1 | 0.30 | 0.13 | reset time of X |
| MPOUT_L, MPOUT_R | 0.58 x 1 | 0.58 | 0.13 | 0.60 x 1 | 0.60 | 0.13 | output stage delay |
| MNOUT_L, MNOUT_R | 0.29 x 1 | 0.29 | 0.13 | 0.30 x 1 | 0.30 | 0.13 | half the output pmos |

The first cut lands close to the signed-off cell's sizes for the tail, the latch nmos, the reset devices and the output inverters. It takes a smaller input pair, because the measured constant and the 60% share ask for less area than the committed 1.04 um2. It takes a latch nmos of 0.74 um2 where the committed one has 0.52 um2, a latch pmos twice as wide, and an isolation device 2.6 times as wide.

### First cut at schematic level

We ran the first-cut sizes and the committed sizes through the sense amplifier's benches at schematic level with `bash studies/firstcut/run.sh`. It builds each netlist in a copy of the project and runs `signoff sim` with the decide, offset and standby benches at every corner, 40 mismatch samples for the offset. The worst figures below are from that run, whose full table is studies/firstcut/results.md. It used the benches as they stood before commit 145c891, when the decide bench took one decision from the DC point and the standby bench counted the current from VDD alone. The study has not been run again with the new benches.

| row | limit | committed sizes | first-cut sizes |
| --- | --- | --- | --- |
| offset_sigma, worst at ff_hot (mV) | at most 8 | 12.24 | 12.03 |
| delay, worst at ss_cold (ps) | at most 400 | 369.0 | 369.4 |
| energy at tt (fJ) | at most 60 | 56.9 | 65.8 |
| kickback, worst at ff_cold (mV) | at most 20 | 8.65 | 21.48 |
| standby at 27 C, worst at ff_cold (nA) | at most 10 | 1.19 | 1.21 |

The first cut meets the delay and standby rows and misses three. Two of the misses measure the equations themselves.

- The offset estimate of 7.2 mV is 1.23 times too low at tt (8.87 mV) and 1.67 times too low at ff_hot (12.03 mV). The committed sizes, with a larger input pair, give nearly the same figures, so the latch and the model's mobility mismatch weigh more at the fast corners than the shares of the offset budget study, taken at tt, allow for. The sizing loop is to scale the estimate at each corner by measured over estimated sigma after a Monte Carlo confirmation.
- The kickback equation gives 17.6 mV for the 0.39 um isolation device at ff_hot, and the bench gives 20.55 mV there, 1.17 times as much, and 21.48 mV at ff_cold. The charge that the tail draws through the isolation devices before they close is not in the equation.
- Energy is 65.8 fJ, because no equation sees it and the wider isolation, latch and latch pmos devices all add switched capacitance.

The first cut is the loop's starting point. The committed sizes of the cell stay as they are until the sizing loop's issue.

### Limits of the method

- The equations do not see energy. A wider isolation device, latch pmos and latch nmos all add capacitance that switches in every decision, and the energy row is left to the sizing loop.
- The kickback equation counts only the isolation device's own charge. At ff_cold the tail turns on before the isolation devices have opened, and the charge that TAIL's fall draws through them is not in the equation, so the bitline step is larger than the equation gives.
- The regeneration model is linear around half the supply. At ss_cold it allows a far longer time constant than the latch needs, and the latch is set by its offset area.
- The drain capacitances are those of a two-finger device with a shared drain. A single-finger device has about 1.8 times that drain junction area per um, so its drain capacitance is understated.
- The hold capacitors' gate leakage against the standby row is not checked here.

## Step routine

The sizing loop steps the widths by the damped safety-distance gradient of the reference on dynamic stability (A Robustness Optimization of SRAM Dynamic Stability by Sensitivity-based Reachability Analysis). The routine is `taysize::step::descend` in lib/taysize/step.tcl. It knows nothing of circuits. It calls an evaluation with a list of widths and gets back the safety distance F and the normalised margin of every row, and optionally the gradient.

- The variables are the logarithms of the widths, one for each matched group, so that a 0.15 um device and a 10 um device are stepped alike.
- Without a gradient from the evaluation, the routine takes forward differences with a step of 0.05 in ln w, snapped to the grid, one evaluation for each free variable.
- Gradient components that would push a width out through an active bound are zeroed before the step.
- The step is x(k+1) = x(k) - b g with b = c F / (g'g) and a damping c between 0 and 1, 0.5 by default. The new widths are clamped to their bounds and snapped to the 10 nm grid.
- The routine keeps the best point seen. A step whose F is not below the kept point's is rejected, c is halved, and the next step starts again from the kept point.

On the isotropic F = a |x - t|^2 each step shrinks the error by exactly (1 - c/2), because b g = (c/2)(x - t). With c below 1 a locally linear F only halves at each step and never reaches zero, so the routine stops as converged when every row holds with half the target margin, 5% inside its limit. It stops as stalled when the step moves no width by a whole grid step, when the gradient is zero once the bound components are zeroed, or when the step count is reached, and its result says which.

Each step prints one line with the step number, F, the worst row and its margin, and the evaluations used so far, in this form.

    step STEP  F VALUE  worst ROW margin VALUE  evaluations COUNT

The routine's acceptance is in tests/test_step.py and `make test-step`: the exact factor on an isotropic quadratic, F of the kept point falling at every step on anisotropic quadratics of curvature ratio 4 and 100, and a stop at an active bound reported as stalled. A patch in tests/faults/ that flips the gradient's sign makes all of them fail, in the test suite and as a planted fault of the sense amplifier's sign-off configuration.
