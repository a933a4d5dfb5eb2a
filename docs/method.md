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
| offset shares | studies/offset_budget/shares.txt, written by `bash studies/offset_budget/run.sh` from a 10 mV gate shift on the extracted netlist | the magnitude at tt of the input-referred share of the nmos and pmos latch devices |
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

- The variables are the logarithms of the widths, one for each matched group, so that a 0.15 um device and a 10 um device are stepped alike. A variable may be any positive size on a grid of its own, such as a length on the 10 nm grid or a finger count on a grid of 1.
- Without a gradient from the evaluation, the routine takes forward differences with a step of 0.05 in ln w, snapped to the grid, one evaluation for each free variable. Where the snapped probe equals the width, as for a finger count, the probe takes one grid step. The probes of one gradient go to the evaluation in one batch, so that the sizing loop runs them side by side.
- An evaluation budget ends the run as out of budget before a gradient or a step that would pass it. A point that the evaluation already knows costs nothing.
- Gradient components that would push a width out through an active bound are zeroed before the step.
- The step is x(k+1) = x(k) - b g with b = c F / (g'g) and a damping c between 0 and 1, 0.5 by default. The new widths are clamped to their bounds and snapped to the 10 nm grid.
- The routine keeps the best point seen. A step whose F is not below the kept point's is rejected, c is halved, and the next step starts again from the kept point.
- An evaluation may answer that the widths are infeasible, with the reason, when they give no figures at all. A step to such a point is rejected like a rise. A forward probe that lands there is taken backward in a second batch, while the budget allows, and a variable that cannot be probed either way gets a zero component for that step. A start that cannot be built stops the routine with an error.

On the isotropic F = a |x - t|^2 each step shrinks the error by exactly (1 - c/2), because b g = (c/2)(x - t). With c below 1 a locally linear F only halves at each step and never reaches zero, so the routine stops as converged when every row holds with half the target margin, 5% inside its limit. It stops as stalled when the step moves no variable by a whole step of its grid, when the gradient is zero once the bound components are zeroed, or when the step count is reached, and its result says which.

Each step prints one line with the step number, F, the worst row and its margin, and the evaluations used so far, in this form.

    step STEP  F VALUE  worst ROW margin VALUE  evaluations COUNT

The routine's acceptance is in tests/test_step.py and `make test-step`: the exact factor on an isotropic quadratic, F of the kept point falling at every step on anisotropic quadratics of curvature ratio 4 and 100, and a stop at an active bound reported as stalled. A patch in tests/faults/ that flips the gradient's sign makes all of them fail, in the test suite and as a planted fault of the sense amplifier's sign-off configuration.

## Sizing loop

`bin/taysize size senseamp` (lib/taysize/size.tcl) sizes the sense amplifier on extracted netlists. It starts from the committed sizes or from the sizes file that `--start` names, with the circuit that `--schematic` names, and works in build/runs/size/RUN/.

### Variables

cells/senseamp/senseamp.groups lists the matched groups and the sizes that each group varies or takes from another group. The instances of a group share every size, and a pair is one variable. A group whose instances are all missing from the sizes file is left out, and an instance in no group stops the run. A circuit of its own may bring a groups file beside its schematic, which the loop then reads in place of the cell's, as variants/noreset/senseamp.groups does for the circuit without the X and Y reset.

| group | instances | varied | taken from another group |
| --- | --- | --- | --- |
| isolation | MPISO_L, MPISO_R | finger width | |
| tail | MNTAIL | finger width, length | |
| hold | MNCAP_L, MNCAP_R | length | finger width, from tail |
| input | MNIN_L, MNIN_R | finger width, length | |
| latch_nmos | MNLAT_L, MNLAT_R | length | finger width, from input |
| latch_pmos | MPLAT_L, MPLAT_R | finger width, length | |
| reset_latch | MPRST_L, MPRST_R | | finger width, from latch_pmos |
| reset_drains | MPRSTX_L, MPRSTX_R | | finger width, from latch_pmos |
| output_pmos | MPOUT_L, MPOUT_R | finger width | |
| output_nmos | MNOUT_L, MNOUT_R | | finger width, from tail |
| dummy | MNDUM_L, MNDUM_R | | finger width, from input |

Finger widths and lengths step on the 10 nm grid, each within the bounds of the sizes file. The finger counts stay as the start gives them: the tail keeps four fingers, so that a quarter of its width is one finger, and the input and latch nmos keep theirs, because one finger more or less changes the order of the stack row's contacts and folds the row. Without the X and Y reset, reset_latch varies its finger width.

A size follows another group's when the groups file writes KIND=GROUP in place of the kind, such as `width=input`. The group then takes that size from the first instance of GROUP, which must stand on an earlier line, after every step and in the order of the file, so that a size may follow one that follows. A followed size is not a variable, and a group may follow all its sizes or vary none. The start must already give both groups the same value, or the run stops. We use this where devices share a diffusion contact, which needs fingers of equal width: the stack row, the bottom row on VSS and the latch pmos row.

### Evaluation

Each evaluation has a folder of its own, eNNN, with the sizes file and a script. The script builds the netlist and the layout there with `make views VIEWS=... SIZES=... SCHEMATIC=...`, takes the area from signoff's lvs check, which must pass, and runs the benches with `signoff sim` on the extracted netlist at each row's worst corner. The probes of a gradient run side by side, as many as JOBS allows. A figure that an evaluation does not give, an lvs check that does not pass, or a failed build stops the run with an error, and then no sizes file is written.

Two kinds of missing figures belong to the design and not to the tools, and they make a point infeasible, which the step routine treats as above.

- Undrawable sizes. The floorplan has a fixed width, the column pitch, and a row that grows past it cannot be drawn, nor a series pair of the stack row whose sizes do not let it share its contact. The layout library says so in a few fixed messages (a row that does not fit, a crossing at a row not placed whole, no room for the ntaps, no route in any attempt, a series pair that shares no contact), and the script keeps such a build as undrawable.
- A decision that never resolves. signoff says that a measure of the decide or the develop bench found nothing when no output crosses, as when the circuit without the X and Y reset keeps the first decision's state at ff_hot.

Any other failed build or missing figure, a DRC error or an offset search that does not bracket among them, still stops the run. Each infeasible point is a row of the run log with its reason.

The safety distance F is the norm of the shortfalls of the binding rows of the locked limits file against the target margin of 10%, each margin (limit - value) / limit at the row's worst corner. A binding row that the loop has no figure for stops it, so that no row is left out.

### Offset estimate

A 40-sample Monte Carlo at every corner is too dear for each evaluation, so the offset rows inside the loop come from Pelgrom's relation. Each device's threshold sigma A / sqrt(W L), with the measured one-device constant A, reaches the input through its share from the offset budget study (studies/offset_budget/shares.txt), and the devices add in power, both halves of a pair counting.

    sigma_est(c) = k(c) * sqrt( sum over devices of n (s(d, c) A)^2 / (W L) )

Here n is 2 for a pair and 1 for a single device, and s(d, c) is the share at corner c, or at the study's corner of the same process, or at tt.

The shares come from the offset budget study, `bash studies/offset_budget/run.sh`. It extracts the committed layout, plants a 10 mV source in series with the gate of every extracted device of one instance, found by its nets and model, and runs the offset bench's search with nominal devices at tt and at ff_hot, the corner where the offset rows bind. The share is the change of the offset over the planted shift, signed, and the study also writes the offset of the unshifted netlist, the systematic offset. studies/offset_budget/shares.txt holds both, generated, and the first cut reads its latch shares at tt from the same file. In the study's run on commit 274403c the input pair's share is about 1 at both corners, and the latch nmos's rises from 0.52 at tt to 0.72 at ff_hot, which is why the offset rows bind at ff_hot. The spread row takes the nominal offset from the offset bench with no mismatch, plus the mean that the samples added at the last confirmation, b(c).

    spread_est(c) = |offset_nominal(c) + b(c)| + 3 sigma_est(c)

Each confirmation runs every bench at every corner with the 40 Monte Carlo samples through `signoff sim`. It sets k(c) to the measured sigma over the unscaled estimate and b(c) to the measured mean less the nominal offset, at each corner, and it sets the corners at which the steps run each bench: those whose margin lies within 0.05 of the row's worst, and the develop bench at its slowest corner.

### Run

1. Confirm the start, which also sets the scale and the worst corners.
2. Descend with the step routine, c = 0.5, on the nominal figures and the scaled estimate, within what is left of the budget of 150 evaluations.
3. Confirm the best point. When every measured row holds with half the target margin, the run has converged.
4. When the confirmation fails, the estimate is rescaled and the descent goes on from the failed point (the second review of the plan, case 5), with half the c that the last descent started with, while confirmations and budget are left. The rises of a descent halve its own c, which the next descent does not inherit, because the rescaled estimate gives a new F.
5. The result is the best confirmed point: one where every row holds, or else the one that breaks the fewest rows that held at the start, and then the one of least F. So the loop gives up no row that its start met, and the result may be the start itself.

A run has at most three confirmations, the start's among them. It ends converged, stalled or out of budget and says which, writes the best confirmed point to build/runs/size/RUN/senseamp.sizes and writes the run log to docs/sizing/RUN.md, with each step's sizes, margins and F, and the best confirmation's figures at every corner. Each step prints one line.

    step STEP  F VALUE  worst ROW margin VALUE at CORNER  evaluations COUNT  develop DELAY ps at CORNER

The loop's tests are in tests/test_size.py, on stand-in benches that give figures from a model of the sizes: the three stop reasons, a failed confirmation that rescales and goes on from the failed point with c halved, a stalled descent that goes on after its failed confirmation, the start written as the result when every later confirmation is worse, a point of lower F that breaks a row the start met losing to the start, an aimed row, the scale with the measured sigma above and below the estimate, a missing figure that ends the run with no sizes file, a length stepped off the grid, followed sizes held through a run and a start that does not hold them, a tail that cannot be drawn past a width, an undrawable build told apart from a failed one, a decision that does not resolve, and the Pelgrom estimate against a hand calculation.
