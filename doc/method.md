# Method

SNAQ ages each transistor of a cell by its own stress, then characterises the cell twice in ngspice, once with the kit netlist as it is and once with a gate-series source on every stressed transistor. The BTI method is the one of "BTI Impact on Logical Gates in Nano-scale CMOS Technology" (the reference below).

Every measured figure on this page names the run that made it, by command and commit. "Measured while building" a commit means runs made for that commit's change, whose commands were not recorded, and a figure whose run was not recorded at all says so. A figure that follows from a formula or from the kit, or that a named unit test holds, names no other run.

## Threshold shift

Trap growth under static stress follows equation 1 of the reference (Section II-B),

    N_IT(t) = K * t^(1/6),    K = (kf*N0/kr)^(2/3) * (kH/kH2)^(1/3) * (6*D_H2)^(1/6)

and the shift follows equation 3, `dVth = (1 + m) * chi * q * N_IT / Cox`, with chi = 1 for NBTI on a PMOS and 0.5 for PBTI on an NMOS. The parameters and their sources are in `src/bti/parameters.h`.

| parameter | value | source |
|---|---|---|
| kf, kr, N0, D_H2 | 8e-4 /s, 3e-18 cm^3/s, 5e16, 4e-21 cm^2/s | the reference, Section III-B (N0's unit is printed as cm^2, a misprint) |
| xi | 0.5 | the reference, Section II-B |
| chi | 1 (NBTI), 0.5 (PBTI) | the reference, Section II-B |
| m | 0 | not given; kH/kH2 carries the calibration |
| Cox | 17.53 mF/m^2 (PMOS), 15.41 mF/m^2 (NMOS) | 3.9*eps0/toxo, toxo 1.9704 nm and 2.2404 nm from the kit's `sg13g2_moslv_parm.lib` |
| kH/kH2 | 1.918e-21 | solved by the model at start-up so that a PMOS at 50 % stress shifts 53.16 mV after 10 years (the reference, Section III-B) |
| E_a of D_H2 | 0.49 eV, from 125 C | see below |

A year is 365.25 days. The corner multiplier on toxo (1.04 at mos_ss) is not applied, because the calibration point is a property of the device and not of the process corner.

### Relaxation

Equation 2 of the reference gives the traps that remain after one stress phase of length t_o and one relaxation phase of length t_r. We apply it to the whole mission as a single pair, with t_o = gamma*t and t_r = (1 - gamma)*t:

    N_IT(t) = K * (gamma*t)^(1/6) / (1 + sqrt(xi*(1 - gamma)))

This reading follows t^(1/6) and has no frequency in it, as the reference's Section IV-B finds. It is the default (`relaxation = "single_pair"`).

The other reading, `per_cycle`, applies equation 2 in every input period to the traps created in that period's stress phase and keeps the older ones. It tends to `K*(rho*gamma*t)^(1/6)` with `rho = 1/(1 + sqrt(xi*(1 - gamma)))`, and SNAQ keeps the recursion to check that limit. It is not the default because it leaves almost no relaxation. At 50 % stress it lowers the shift by 6.5 %, where equation 2 itself lowers it by 33 %. The two readings agree at the calibration point and part elsewhere.

| stress fraction | single_pair | per_cycle | the reference's NOR delay, NBTI, against 50 % duty |
|---|---|---|---|
| 1.0 (input held low) | 89.5 mV | 63.8 mV | |
| 0.8 | 65.5 mV (1.23x) | 58.8 mV (1.11x) | 23.73 % against 20.33 % (1.17x) |
| 0.5 | 53.16 mV | 53.16 mV | |
| 0.2 | 41.9 mV (0.79x) | 45.0 mV (0.85x) | 13.67 % against 20.33 % (0.67x) |

The reference's own duty trend (Section IV-B, Fig. 6) is steeper than either reading, and closer to single_pair at both ends. The shifts in the table are worked from the two formulas and the calibration, with no simulation, and the reference's delays are the ones its Section IV-B gives for Fig. 6(a).

### Temperature

D_H2 follows an Arrhenius law from T_ref = 125 C, with T in kelvin:

    D_H2(T) = D_H2(T_ref) * exp(-(E_a/k_B) * (1/T - 1/T_ref)),    E_a = 0.49 eV

K carries D_H2 to the power 1/6, so N_IT and the shift scale with the sixth root of that factor. kf, kr and kH/kH2 do not change with temperature, and kH/kH2 is still solved at 125 C. Against 125 C the model gives these ratios, which `Temperature.RatiosToThreeDigits` in `snaq_unit` checks:

| stress temperature | N_IT and shift against 125 C |
|---|---|
| 85 C | 0.767 |
| 55 C | 0.602 |
| -40 C | 0.186 |

E_a is the activation energy of the diffusion constant in Bhardwaj, Wang, Vattikonda, Cao and Vrudhula, "Predictive Modeling of the NBTI Effect for Reliable Design" (CICC 2006), as public implementations of that model use it. The paper's own text has not been read here, so the value stays on `signoff/pending`. The reference gives no stress temperature, and T_ref = 125 C (the kit's slow corner) is our assumption.

A profile can replace E_a with `activation_energy_ev`, and must then name the document it comes from in `activation_energy_source`. The model refuses a stress temperature outside -40 to 125 C.

The stress temperature only sets the shift. Each aged netlist is characterised at the analysis corner's own temperature, so leo5y at slow is a 55 C stress timed at 125 C.

## Stress per transistor

Each input is high for its duty cycle d_i of the time, and the inputs are independent. One DC operating point per input vector (`decks/vectors.sp`) gives the level of every net that a gate sits on, internal nets included. A PMOS is stressed while its gate is below VDD/2 and an NMOS while its gate is above it, so a transistor's stress fraction is the summed probability of the vectors that stress it. The same operating points check that the output follows the cell's function within 10 % of the supply.

In a static cell every gate sits at a rail once its vector has settled. A gate within 10 % of VDD of VDD/2 (0.4 to 0.6 VDD, the edges included) therefore means a broken vector, or in a sequential cell a stored bit that was not written, and the stress step fails naming the cell, the vector, the device and the level rather than count it on either side (`MidRailGate`). `snaq stress` of the ten cells under hot10y at typ, slow and fast found no gate in that band (on the tree of dc17581).

Under `hot10y` every input is high 20 % of the time, which gives these shifts (`build/bti/hot10y.csv`, written by `snaq age` in `make run`). The findings report at slow_hot10y committed with 65904f6, which `make check` compares with its own, lists the same shifts.

| cell | device | type | stack position | gamma | dVth |
|---|---|---|---|---|---|
| sg13g2_inv_8 | XP0 | pmos | 1 | 0.8 | 65.52 mV |
| sg13g2_inv_8 | XN0 | nmos | 1 | 0.2 | 23.84 mV |
| sg13g2_nor3_2 | XP0, XP1, XP2 | pmos | 1, 2, 3 | 0.8 | 65.52 mV |
| sg13g2_nor3_2 | XN0, XN1, XN2 | nmos | 1 | 0.2 | 23.84 mV |

## Ageing the netlist

The kit subcircuit is copied as it is for the fresh netlist. For the aged one, each shifted transistor's gate moves to a new node `<gate>_bti_<device>`, and a DC source joins it to the net:

| device | source | effect |
|---|---|---|
| NMOS `XN0 d g s b` | `VBTI_XN0 g g_bti_XN0 DC dVth` | the gate sits dVth below the net |
| PMOS `XP0 d g s b` | `VBTI_XP0 g_bti_XP0 g DC dVth` | the gate sits dVth above the net |

## Characterisation

Each cell at each corner state is one job. The pool forks one worker process per core, each with its own libngspice and one ngspice thread, and hands the jobs out in a fixed order, longest first (side states times transistors), each to the next worker that is free. Each worker sets ngspice's `num_threads` variable to 1, because ngspice otherwise sets its own OpenMP thread count, whatever OMP_NUM_THREADS says. The worker loads `decks/arc.sp` once, with the corner's model section and the cell netlist, and runs every table point with `alter` on the sources and the load. Each input is a DC source in series with a voltage-controlled source that adds its share (0 or 1) of one edge source, `vedge`. A held input is its DC level alone, and the switching input takes the edge whole, so `vedge` is the only source with a time function and held inputs add no breakpoints to a run.

With the cells in list order and a fixed job per worker, one of the two CI workers got a22oi_1 and mux2_1 and ran about 60 % longer than the other (measured while building 57e93a0). Before `num_threads` was set, ngspice's threads spent most of their time waiting on each other, and nor3_2 took 5.6 minutes at slow on one core, against 2.7 with one thread (nor3_2 alone, measured while building 53ef2a3).

### Arcs

The side states of a pin are the assignments of the other inputs under which the output follows it, and the sense in each comes from the function. In a cell where every pin has one side state (inv_8, buf_1, nand2_1, nor2_1, nor3_2), each pin gets one timing group with no `when`. Elsewhere a pin gets one group per state, with `when` and `sdf_cond`, and a default group for the tools that know no state, even where it has one state (o21ai_1's A1 and A2), for the reason given under mapping and timed paths. At each point the default group holds the delay and energy of the state with the largest delay for that output edge, and the largest output slew of any state, taken on its own. A late check wants both pessimistic, and the slowest state need not have the slowest edge. On one point of a trial cell the slower state's output slew was 37.6 ps and the other's 83.1 ps (measured while building 1829000, the cell not recorded). `DefaultTable.LargerSlewInTheFirstStateAndInTheSecond` keeps that case.

### One point

Each input edge is its own transient, started from its own operating point, which gives the settled, slowest case.

| rule | value |
|---|---|
| input | the driver waveform (below), scaled in time so that its 20 to 80 % time is the table's slew |
| delay and slew thresholds | read from the kit library's header (50 %, 20 % and 80 %) |
| time step | at most 20 ps, a twenty-fifth of the output edge expected from the points already run (for a cell's first point, the time in which the input moves a twentieth of its swing at its steepest), and a twenty-fifth of the expected delay but not below 1 ps on its account; where the output edge holds fewer than 20 samples or the delay fewer than 20 steps, run once more with a twentieth of that edge or delay, whichever is shorter |
| window | per output edge, from the end of the input edge: 1.1 times the expected delay plus four expected output edges (the energy window), less the part of the input edge after its threshold crossing, and at least 0.2 ns; where no delay or edge is expected yet, 1.3 times the delay plus five output slews of the nearest point already run; lengthened at most three times, then the point fails (see below) |
| step count | a transient whose stop time over its maximum step exceeds 127724 fails before it runs, naming the point, its count and the limit |
| aborted transient | a run that ngspice ends short ("Timestep too small", or a last time point short of the stop time) runs again with the input edge later by 20 ps plus half the maximum step of `tran`, and the stop time later by as much, then with that maximum step times 0.999, then the cell fails naming the point and each try |
| energy | supply energy from the start of the input edge to the output's 50 % crossing plus four of its 20 to 80 % times, less the settled supply current of the state before and after that crossing, less C*V^2 on a rising output |
| input capacitance | charge from the input source from the start of the input edge to the later of its end and the energy window's end, less its settled current, over VDD, in every state of the other inputs; the mean over the states at the kit's middle slew and least load, and the range of that mean over the grid |
| leakage | supply current at the operating point of each input vector, times VDD |

The energy window ends a fixed number of output edge times after the crossing, and not at the end of the run, because on nor3_2's falling output the supply keeps feeding the stack nodes for nanoseconds (we take it to be their junctions to the well).

The input charge runs on to the end of the input edge where the energy window closes first. At a slow input the output switches while the input is still moving, and the window can close well before the input arrives. Over the whole swing the figure hardly depends on the slew, because the charge on the input node is set by the states before and after the edge. The figure is read at the kit's own middle slew, which refinement can move off the middle of the grid.

A pin's charge depends on the other inputs. Where they let the output switch, the pin also carries the Miller charge of its gate to drain overlap, and where they hold the output it does not. Sign-off's own runs put nand2_1's A at slow between 2.153 and 3.556 fF over the two states of B (`signoff run signoff/ci.toml` in `make check` on the tree of 087967d). Each state that moves the output gives its figure at each point of its own grid. Each state that holds it runs an edge of its own at the kit's middle slew and least load, integrated over the edge and 1 ns after it. Liberty gives a pin one capacitance for every state, and we write the mean over the states, each counted once. OpenSTA takes the upper end of `rise_capacitance_range` and `fall_capacitance_range` for the latest arrival (OpenSTA 3.1.0 loaded each net of the light chain at fast with the sum of its pins' upper ends, measured while building on b658442), so the range is that of the mean over the grid, and not the spread over the states.

The mean is also nearer than the switching state's figure to the load that sets a net's delay, because a fanout pin draws most of its Miller charge when its own output moves, after the driving net has crossed its delay threshold. On one stage of the light chain (Mapping and timed paths) at slow, driven by its own input edge, the stage took 140.8 ps with its real fanout, 164.7 ps into a 10.56 fF capacitor (the three pins' figures with their outputs switching) and 142.5 ps into 7.6 fF (`ngspice -b` on the kit netlists, measured while building on b658442, decks not committed). The charge up to the input's 50 % crossing alone, about three quarters of the whole, would fit that stage, but it also shortens the slews of heavily loaded nets. With that figure in place of the mean, the loaded chain came out 14.5 to 16.4 % fast at slow (`snaq paths --corner slow` on the seven cells of the timed designs, measured while building on b658442). Flip-flop pins keep the nominal state of the Sequential cells section.

The window follows the energy window, because nothing after it enters a figure. ngspice's time points up to a given time do not depend on the stop time, but for its first step (a tenth of the shorter of the step and a hundredth of the stop time) and the last few steps before the stop. So a shorter run gives the same figures as a longer one, as long as it holds the energy window and the output settles within 1 % of its rail. Settling does not set the length, because four 20 to 80 % times are about 5.5 time constants of the output.

A run that ends too soon is lengthened in one of three ways, at most three times in all before the point fails naming itself:

| the run | next window |
|---|---|
| output settled, energy window past the end | 1.1 times the window that the measured energy window needs |
| output not settled, but past both slew thresholds | the same, from the edge measured in the short run |
| output not past both slew thresholds, or past them with the energy window inside the run but the output more than 1 % from its rail | twice the window |

The first window is a guess from the points already run, and a poor guess is mended by measurement. With doubling alone a kit cell outside the CI set, whose load index goes from 1 fF straight to 46.8 fF, failed at slow_hot10y at 18.6 ps and 46.8 fF. Its first window, from the 1 fF neighbour, was 0.22 ns, the point needed about 2.0 ns, and the output had already passed both slew thresholds after the second doubling. With the measured edge, a first window an eighth or a sixteenth of the needed one completes, with delays and slews within 0.01 % of a run from a good window (`ShortWindow.EighthAndSixteenthCompleteFromTheMeasuredEdge`), where doubling alone fails at a sixteenth. We tried the rule on seven kit cells outside the CI set at slow_hot10y (`snaq characterise` with each cell added to a copy of `cells/cells.toml`). a21oi_2 failed on 8c7e0be at A1 falling when A2&!B1, 18.6 ps and 46.8 fF, with "energy window past the end of the run after 3 window extensions", and completed on 9c81631 with two of its 45 extensions from the measured edge. and2_2, or2_2, buf_2, a21o_2, nand2_2 and nor4_2 completed on both.

Extensions by kind at CI's two slow states:

| run | state | edges | for the energy window | from the measured edge | doubled |
|---|---|--:|--:|--:|--:|
| `make run` on 8c7e0be (doubling alone), five workers | slow | 8732 | 113 | 0 | 28 |
| | slow_hot10y | 9052 | 157 | 0 | 29 |
| `make check` on 9c81631, eight workers | slow | 8732 | 101 | 15 | 13 |
| | slow_hot10y | 9052 | 142 | 16 | 13 |

A transient asks ngspice for at least its stop time over its maximum step in time points. Every `tran` of the characterisation, our checks, the path decks and the studies first checks that count against a limit of 127724, and a run over it fails before it starts, naming the point, its count and the limit. The limit is ten times the largest count that any run of `make check` asked for, 12772.4 (the time-step check's reference for mux2_1's S at slow, 2.507 ns and 1 fF, 4.399 ns at a step of 0.3444 ps, a hundredth of the written output edge), measured in `make check` on 9c81631 with a line added that wrote every count to a file. The largest of each kind in that run:

| runs | largest count |
|---|--:|
| characterisation, the five corner states | 4399 (fast) |
| our own checks, energy checks included | 12772 |
| findings, with the shares | 305 |
| timed paths | 673 |
| studies | 333 |
| unit tests | 5641 (a221oi_1 at fast in `StepAtABend`), the step-limit test's own runs left out |

A unit error in a window or a step then fails at once instead of running for hours. A check's slew divided by the library's time unit, where it should be multiplied, asks for about 10^19 steps, and the fault `slew_unit` of `signoff/ci.toml` plants it in the energy check to show that the run fails at once.

Only the output needs a fine step. The input edge's corners are breakpoints of its PWL source, so its threshold crossing is exact at any step. The expected edge comes, in this order, from a line through the state's points at the same slew (between the loads on either side, or from the two nearest on one side), the same along the slew axis, another state at the same point, and the nearest point already run. A step of a twenty-fifth leaves room for the estimate to be 20 % long before the rerun rule fires. The window is taken per output edge, so that a fast edge does not wait for a slow one.

The step also follows the delay, because a slow input into a light load gives a long output edge and a short delay, and a step that suits the edge can miss the delay crossing. ngspice's own error control does not shorten the step there, so tmax alone sets the accuracy. The expected delay comes from the same points as the expected edge, and a line through them may give either sign, so the rule takes its size. A delay near zero would ask for millions of steps, so the delay's share stops at 1 ps.

A transient that ngspice aborts runs again before the cell fails. The second try moves the input edge by 20 ps plus half the maximum step, so that where the maximum step divides 20 ps the edge lands half a step off the first try's grid (`TransientTries.SecondRampIsOffTheFirstGrid`). A retry never changes a tolerance or the integration method, because that would make one point of a table unlike its neighbours.

A falling output can have a negative internal energy at small loads. The rising input pushes charge through the PMOS gate capacitance back into VDD, and the falling input draws it again on the other edge, so the sum of both edges is what power analysis sees.

#### Measurements

When both edges ran in one transient, the time-step check found nor3_2's rise delay 1.3 % off at the smallest slew and load. The stack nodes between the series PMOS hold about |Vtp| after the output falls and leak down slowly, so the second edge depended on how long the first was held. With the input high for 0.1, 0.3, 0.5, 1 and 3 ns before it fell, the rise delay was 79.5, 84.3, 85.7, 87.2 and 89.1 ps (measured while building 611b802).

On nor3_2's falling output, an energy taken to the end of the run, less the current there, moved from -0.23 fJ to +0.10 fJ as the run grew from 0.3 to 2.4 ns (measured while building 611b802).

On xor2_1's pin A at fast_leo5y (0.3294 ns, 1 fF, input falling; `snaq characterise` of xor2_1 on a171801 and plain ngspice decks of the same point), the energy window closed at 503 ps with the input still at 0.16 V, 66 ps before the ramp's end. The charge up to there gave 5.52 fF, against 6.15 fF over the whole swing, and at the kit's largest slew it gave 4.05 fF. In the same run xor2_1's slew axis gained two points below the kit's middle slew and none above, so the middle of the grid fell to 0.174 ns. At fast, pin A with B low gave 6.15 and 6.18 fF rising, and 6.19 and 6.21 fF falling, at the kit's middle and largest slews (measured while building 4bbddea). `InputCapacitance.SlowRampTakesTheWholeSwing` holds the two slews within 1 % of each other.

The same nor3_2 edge run to 3, 6 and 12 ns gave the very same points and voltages up to 3 ns (run not recorded). The window used before af0a3cd, 1.3 times the delay plus five output slews after the ramp's end, left a third of the time points of a run after the energy window (nor3_2, o21ai_1, xor2_1 and inv_8 at slow on eccd675, command not recorded). The energy window ended later than the output's last 1 % crossing on every one of 3734 edges (run not recorded). With the window from the expected delay and edge, the nine CI cells at slow on 9d76ed0 wrote the same delays and slews as on eccd675, but for one a22oi_1 point whose transient aborted at its stop time and completed on a later try (within 5e-6 of themselves), and energies and input capacitances within 2.4e-5 of themselves where the energy window ends within a few steps of the stop. The windows were lengthened on 141 of 8732 edges, against 18 doublings before, and the characterisation took less CPU. In two pairs of runs at slow, each pair side by side on two workers a run, the window from the expected delay and edge took it from 519 to 445 s (eccd675 against af0a3cd, at a margin of 20 %), and the margin of 10 % with a run lengthened to the measured energy window from 508 to 484 s (af0a3cd against 9d76ed0).

The cap of a twentieth of the input ramp, used before 31f64aa, held over the whole window, so inv_8 at 18.6 ps slew and 2.4 pF ran 21 ns at 1.55 ps (run not recorded). The rerun rule fired on 33 of the 8732 input edges at slow in `make check` in CI on 8a9c091 (two cores). With one window for both edges, a fast falling output of nor3_2 at 0.6 pF waited 65 ns for the slow rising one (a profile of nor3_2 alone at slow, measured while building 57e93a0).

The time-step check of `make release` on 55c07e0 found a missed delay crossing on a221oi_1 at fast, C1 rising when A1&!A2&B1&!B2, at 2.507 ns and 1 fF. The release ran this edge at 14.1 ps, a twenty-fifth of the 352 ps edge that it expected, and wrote a delay 0.98 % short. Runs of `ngspice -b` on the same deck and stop time, with held inputs as in the product, made while building 48cdad3, show why. With A1 and B1 high, the NMOS stack nodes net2 and net4 sit at 1.14 V, a threshold below VDD. Once the output falls below about 0.8 V they discharge into it through XN0 and XN2, and the output stalls near 0.7 V, just above its 50 % level of 0.66 V. Its slope falls from 2.9 to 1.0 V/ns over 90 ps and is back at 3.2 V/ns 80 ps later, while its 20 to 80 % time is 324 ps. The delay against the step:

| step (ps) | delay (ps) | against 0.25 ps |
|--:|--:|--:|
| 20 | 110.380 | -1.38 % |
| 14.1 | 110.837 | -0.98 % |
| 10 | 111.356 | -0.51 % |
| 5 | 111.810 | -0.11 % |
| 2 | 111.913 | -0.01 % |
| 1 | 111.928 | 0.00 % |
| 0.5 | 111.932 | 0.00 % |
| 0.25 | 111.929 | |

Of the 1.09 ps at 14.1 ps, 0.74 ps comes from the straight line between two samples across the bend and the rest from samples 0.3 to 0.6 mV low. With tmax at 50 or 100 ps every step around the crossing was tmax long, and trtol at 1, 3 or 7 gave the same delays. Held inputs as DC sources gave the same 110.837 ps. With the rule (`snaq characterise` and `snaq check` of a221oi_1 at fast on 48cdad3, against the same on a171801), the point above ran at 5.09 ps and wrote 111.783 ps, 0.13 % short of the 1 ps run. Over the whole of a221oi_1 at fast (11 by 11, 6762 input edges) the time points rose from 2.68 to 2.88 million (7.5 %), and the second runs from 42 to 47. The largest changes were on the same arc, by 0.85 % at 1 fF and 0.57 % at 2.4 fF, both at 2.507 ns.

In `make release` on 55c07e0, mux2_1's S falling at slow_geo15y (174 ps, 1 fF, A0 high and A1 low) stopped at 20 ps with "Timestep too small". The time grid landed 1e-18 s short of the ramp's breakpoint and Newton could not meet abstol on that sliver, so the cause was where the grid fell and not the circuit. With the held inputs as PULSE sources with 1 ps edges, as they were then, the point still aborts, and with the ramp of the second try it completes (`AbortedPoint.HeldPulsesAbortThenTheLaterRampCompletes`). With the held inputs as DC levels the first try completes and gives 263.25 ps and a 20 to 80 % time of 32.72 ps (`AbortedPoint.ConvergesToTheStandAloneFigures`). In `make run` on 0218713 (four workers), a22oi_1's B2 falling at slow (329 ps, 20 ps step) aborted at its very stop time of 28.879 ns. The ramp 20 ps later, as the second try then had it, moved the stop by exactly one step, so it aborted again there, and the maximum step times 0.999 completed it.

Holding the side inputs at DC levels moved the five committed libraries of a171801, in `make run` and `make sample` on 0218713, by at most 0.18 % (0.94 ps) in delay, 0.056 % (0.23 ps) in slew, 0.018 % in pin capacitance and 0.083 fJ in energy. Leakage, area and every index stayed the same.

### Driver waveform

Inside a design a cell is driven by another gate, whose output edge leaves its rail slowly, is steepest near the middle and comes to the far rail slowly. A straight ramp with the same 20 to 80 % time is at the far rail much sooner, so the cell it drives turns fully on earlier and switches sooner. Every input edge, in the characterisation, in our own checks, at the timed paths' inputs and in sign-off's own runs (through `[models] waveform`), is therefore one driver waveform, a gate's edge scaled in time so that its slew thresholds lie the table's slew apart. The held inputs stay DC levels.

`snaq waveform --corner slow` writes it to `signoff/waveform.toml`, which every verb reads and every sign-off configuration includes. It runs a chain of seven inv_1 stages from the fresh kit netlist at slow, each stage driving the next and a 50 fF capacitor, at a 0.5 ps step (`decks/driver.sp`). The rising output of stage 4 and the falling output of stage 5 are each put in units of their own 20 to 80 % time from their 50 % crossing, at 23 shares of the swing from 1 to 99 % and where the edge is within 0.2 % of either rail, and the two are averaged share by share. Each written library gives the same shape as its `normalized_driver_waveform` at every slew of its tables, which OpenSTA and Yosys read without a warning. `DriverWaveform.CommittedPointsAgreeWithMeas` runs the chain again with `.meas` and holds the committed 10 % and 90 % points to it within 0.005 of the slew. One waveform serves every corner. The same chain at typ and at fast puts the 10 and 90 % points within 0.03 slews of slow's, and the 99 % point within 0.13 (`snaq waveform` at each corner on 83fe1e3, into a scratch copy of the tree).

The waveform against a straight ramp, in slews from the 50 % crossing:

| share of the swing | 0 | 10 % | 20 % | 80 % | 90 % | 99 % | 100 % |
|---|--:|--:|--:|--:|--:|--:|--:|
| driver waveform | -1.13 | -0.69 | -0.48 | +0.52 | +0.80 | +1.68 | +2.42 |
| straight ramp | -0.83 | -0.67 | -0.50 | +0.50 | +0.67 | +0.82 | +0.83 |

Each stage drives a capacitor and not copies of itself, because the gate to drain charge of a fanout of gates pulls back on the net as they switch and slows the edge after its middle. That shape belongs to the net and its fanout, and not to the driver. The timed paths (the Mapping and timed paths section) hold the tables to light and heavy nets: the adder's, the light chain's three input pins and the loaded chain's four inv_8 inputs.

Four kit cells outside the CI set (a21oi_2, nand2_2, nor4_2 and and2_2), each added to a copy of `cells/cells.toml`, were characterised with the waveform at slow and slow_hot10y with the program of 83fe1e3. Every point completed, and `signoff run` of a configuration of the same form as `signoff/ci.toml` for the four ended SIGNOFF PASS, with a kit median of 2.42 % at slow and its worst item between grid points -2.44 % (a21oi_2's B1 rise delay when !A1&!A2, at 951.9 ps and 18.2 fF).

The waveform spans 3.56 slews from rail to rail, against 1.67 for a straight ramp, and every run is longer by its tails (see Cost).

### Grid

Every table starts on the kit's own 7 by 7 index for the cell, read from its tables in the shipped library. After the grid is run, the midpoint of every interval of each axis is run along the two outer lines of the other axis. Where bilinear interpolation misses a midpoint by more than 2 % or 1 ps, the midpoint joins the index, and its row or column is run for every arc of the cell. Refinement stops at 13 points per axis. A pin whose tables still miss then leaves the library with its default arc and goes on the pending list.

Refined indexes, slew by load, from `make check` in CI on 8a9c091 (two cores):

| cell | slow | slow_hot10y |
|---|---|---|
| sg13g2_inv_8 | 9 by 12 | 11 by 12 |
| sg13g2_nor3_2 | 9 by 11 | 11 by 11 |
| sg13g2_a22oi_1 | 9 by 10 | 9 by 10 |
| sg13g2_o21ai_1 | 9 by 10 | 11 by 10 |
| sg13g2_mux2_1 | 8 by 10 | 7 by 11 |
| sg13g2_xor2_1 | 8 by 10 | 7 by 10 |
| sg13g2_nand2_1 | 9 by 10 | 8 by 10 |
| sg13g2_nor2_1 | 9 by 10 | 10 by 10 |
| sg13g2_buf_1 | 7 by 9 | 7 by 9 |

No pin missed at the cap.

## Sequential cells

The flip-flop dfrbp_1 (rising-edge D flip-flop with an active-low asynchronous reset, outputs Q and Q_N) is described in `cells/cells.toml` by Liberty's own state description, which the writer copies into the `ff` group:

```toml
outputs = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }
storage = { net5 = "IQ", net2 = "IQN", net4 = "IQ", net6 = "IQN" }
master = ["net4", "net6"]
```

The storage nets are the slave loop (net5 and net2, which drive Q_N and Q) and the master loop (net4 and net6). A cell whose outputs name IQ or IQN with no `ff` entry, an `ff` entry that names a pin the cell lacks, and a state variable that no output uses each fail naming the cell (`FlipFlopEntry`).

### Stored bit

A DC solution of a bistable loop is ambiguous, and a plain `op` of dfrbp_1 lands on Q = 0 in every input state with RESET_B high. Every operating point of the cell (stress vectors, leakage, the start of each transient and the settled currents of the energy and capacitance runs) is therefore an `op` steered by a `.nodeset` on the storage nets. The slave nets are steered to the stored bit. The master nets are steered to the bit while the clock is high, and to the level that D gives while it is low, because the open master is driven by D and a steer against it sent aged operating points to the other bit (`SteeredBit.AgedClockArcStartsHoldTheirBit`). After each `op`, Q and Q_N must lie within 10 % of the supply of the rails that the bit gives, or the run fails naming the cell, the vector and the bit. A failed write leaves the loop at the other rail, never near VDD/2, so the mid-rail rule of the stress step cannot see it. The testbench loads one circuit for each steer that it meets, at most four for dfrbp_1, and moves between them with `setcirc`.

The vectors of the cell are its input vectors with each bit that they can hold, twelve in all, because an active reset holds the bit at 0. A vector's probability is the product of the pins' own. The clock is high half the time, RESET_B is at its inactive level for the whole mission unless a profile gives it a duty of its own, D takes the profile's duty, and the stored bit takes D's. The two bits of a vector with the reset active are merged into its bit-0 vector. Under hot10y (`snaq age --corner slow --profile profiles/hot10y.toml`):

| device | path | gate | gamma | dVth |
|---|---|---|--:|--:|
| XP2 | clock | CLK | 0.5 | 53.16 mV |
| XN2 | clock | CLK | 0.5 | 30.22 mV |
| XP1 | data | D | 0.8 | 65.52 mV |
| XP14 | storage loop | net5 (the bit) | 0.8 | 65.52 mV |
| XN13 | reset | RESET_B | 1.0 | 50.88 mV |
| XP13 | reset | RESET_B | 0 | 0 |

`SequentialStress.Hot10yByHand` works out every device's fraction by hand from the pins' probabilities.

### Arcs

| arc | Liberty | index | how one edge is run |
|---|---|---|---|
| CLK to Q and to Q_N, both output edges | `rising_edge`, `non_unate` | clock slew by load, the kit's 7 by 7 | D set to the level that gives the edge and the bit opposite, RESET_B high, then the clock rises |
| RESET_B to Q falling | `clear`, `positive_unate` | reset slew by load | bit 1, CLK and D in each of their four states, then RESET_B falls |
| RESET_B to Q_N rising | `preset`, `negative_unate` | reset slew by load | as for `clear` |

Each edge follows the combinational rules for thresholds, step, window and retry. Both outputs carry the index load, as sign-off's runs have them, and one run of an event (the clock rising with D set, or RESET_B falling) gives the arcs into both outputs. The event's window and step are taken for both outputs' expected edges, a second run at a finer step serves either output that needs it, and the window is lengthened until both outputs have settled with room for their energy windows. Each of the two arcs carries the whole event's internal energy, the supply's energy less the load energy of each rising output. The kit's tables read the same way, for their Q rise and Q_N fall energies from the clock are equal at every point. The reset arcs are written with no `when`, each the slowest of its four states at every point, as a combinational default arc is.

With only the measured output loaded, as first built, the clock arc's Q rise at 640.8 ps and 6.6 fF at slow came out 513.0 ps against 502.4 ps in sign-off's run, and a plain deck of ours with Q_N loaded as well gave 501.7 ps. On dfrbp_2, tried outside CI, the same convention left a point between grid points 4.91 % from sign-off's run.

### Pins, leakage and energy

D has no delay arc, and an edge of RESET_B rising or of the clock with D equal to Q switches no output, so each pin's capacitance comes from runs of its own: charge over swing at the pin's source, integrated over the pin's input edge at the kit's middle slew and a fixed window of 1 ns after it, less the settled currents, with every output at the least load, in every state of the other pins and the bit. The written `rise_capacitance` and `fall_capacitance` are those of the nominal state, in which every other pin is low, or high where low turns the reset on, and the bit is 0. The ranges cover every state. For RESET_B's rising edge, which starts with the reset on, the rule as built tests each other pin's low level with the reset still on, so it holds CLK and D high there, and that state gives RESET_B's written rise capacitance (4.063 fF at slow, within its range of 3.694 to 4.231 fF). CLK and D low, as meant, is still to be mended. The clock pin's own `internal_power` (no related pin, over the kit's slews) is a clock edge with D equal to the bit, which switches no output, over the same fixed window, the mean of the two bits. The twelve leakage states are the kit's (inputs and bit), each from its steered operating point.

### Measured at slow

From `make run` on 83fe1e3, whose libraries are committed in `lib/` and which CI writes again:

| arc | kit | fresh | aged (hot10y) | change |
|---|--:|--:|--:|--:|
| CLK to Q rise | 696.7 ps | 671.4 ps | 748.8 ps | +77.4 ps (+11.5 %) |
| CLK to Q fall | 638.3 ps | 608.3 ps | 682.9 ps | +74.6 ps (+12.3 %) |
| CLK to Q_N rise | 654.9 ps | 624.7 ps | 722.3 ps | +97.6 ps (+15.6 %) |
| CLK to Q_N fall | 667.0 ps | 639.1 ps | 699.8 ps | +60.7 ps (+9.5 %) |
| RESET_B to Q fall (clear) | 780.1 ps | 757.1 ps | 819.2 ps | +62.1 ps (+8.2 %) |
| RESET_B to Q_N rise (preset) | 793.5 ps | 785.2 ps | 879.4 ps | +94.2 ps (+12.0 %) |

All at the kit's centre, 0.3294 ns and 64.8 fF. The reset rows are the slowest state, CLK low and D high. `SecondDeck.ClockToOutputAndClearAtTheCentre` runs CLK to Q rise and RESET_B to Q fall (CLK and D low) at the same point in a plain deck of its own, with a PWL ramp, both outputs loaded and its own crossings, at a fixed 1 ps step. Both agree with the testbench driven by the same straight ramp within 0.5 % (670.15 and 744.70 ps in each, within 0.001 %).

| pin | rise capacitance | range | fall capacitance | range |
|---|--:|---|--:|---|
| CLK | 3.557 fF | 3.557 to 3.557 fF | 3.558 fF | 3.558 to 3.558 fF |
| D | 1.631 fF | 0.921 to 1.631 fF | 1.631 fF | 0.991 to 1.631 fF |
| RESET_B | 4.063 fF | 3.694 to 4.231 fF | 3.576 fF | 3.576 to 4.429 fF |

The leakage states lie within 2 % of the kit's (3138 pW against the kit's 3177 pW with Q = 1 under CLK and D low, 2359 against 2393 pW with Q = 0). The clock pin's energy with no output switching is 6.19 fJ rising and 10.00 fJ falling at 18.6 ps.

The cell takes 664 input edges a corner state on a grid refined to 7 by 10. In `make run` on 83fe1e3 (eight workers) it took 303 s of CPU at slow, with 1 second run and 19 windows lengthened, and 338 s at slow_hot10y. `make bench` on d0dd7c8 gives 254 s at slow with other runs on the host (`reports/bench.md`). With a run for each arc and only the measured output loaded, as first built, it took 1264 edges and 365 to 433 s at slow.

In `signoff run signoff/ci.toml` on d0dd7c8 every item of the flip-flop passed. Its kit median at slow is 2.35 % over 840 entries. The worst point between grid points is CLK to Q_N fall's slew at slow, 60.32 ps against 61.31 ps (-1.61 %, at 485.1 ps and 2.4 fF), and at slow_hot10y CLK to Q_N rise, 835.1 ps against 846.0 ps (-1.29 %, at 1.885 ns and 31.2 fF).

dfrbp_2, outside CI, was built at slow and slow_hot10y with the program of d0dd7c8 from a copy of `cells/cells.toml` with the same entry under its name. Sign-off passed it at both states (kit median 3.18 % at slow, worst point between grid points -1.01 % at slow and -0.84 % at slow_hot10y), and our own checks at slow passed on 86c8718, which covers the other output in a check's energy window (on d0dd7c8 they had failed for want of it). Its own checks at slow_hot10y stopped at the derate bound, which has no point to check in a run of the flip-flop alone.

## Corners and profiles

We build the three corners that the kit ships Liberty for at 1.2 V. Each one is characterised on its own kit library's per-cell index, with that library's units and thresholds, and compared with its tables:

| corner | models | supply | temperature | kit library |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | sg13g2_stdcell_typ_1p20V_25C |
| slow | mos_ss | 1.08 V | 125 C | sg13g2_stdcell_slow_1p08V_125C |
| fast | mos_ff | 1.32 V | -40 C | sg13g2_stdcell_fast_1p32V_m40C |

Each corner is built fresh and under each of the three profiles, twelve corner states in all. An aged netlist is run at its corner's own temperature, and the profile's stress temperature only sets the shift. The stress fractions come from logic levels, so a transistor has the same shift at every corner. For inv_8, as `snaq age` writes them to `build/bti/<profile>.csv` (the hot10y and leo5y shifts as listed by the findings reports at slow_hot10y and slow_leo5y committed with 65904f6, the geo15y shifts as listed by those of `make release` on 65904f6):

| profile | years | duty | stress | margin | inv_8 PMOS | inv_8 NMOS |
|---|---|---|---|---|---|---|
| hot10y | 10 | 20 % | 125 C | 10 % | 65.52 mV (gamma 0.8) | 23.84 mV (gamma 0.2) |
| leo5y | 5 | 50 % | 55 C | 10 % | 28.50 mV | 16.20 mV |
| geo15y | 15 | 50 % | 85 C | 10 % | 43.60 mV | 24.79 mV |

Worked outside the model from the formulas above, the leo5y shifts are 28.50 and 16.20 mV, and `ShiftHandCalculation.Inv8UnderLeo5y` holds the model to them within 0.5 %.

CI builds the nine combinational cells and the flip-flop at slow and slow_hot10y (`signoff/ci.toml`). It also builds a corner sample of six whole cells (inv_8, nor3_2, nand2_1, nor2_1, buf_1 and xor2_1) at typ and fast, fresh, and at slow under leo5y, a stress away from 125 C (`signoff/corners.toml`). The sample holds xor2_1 so that its libraries map the design's parity tree onto xor2_1 as the full library does. Without it the tree maps onto nor2_1 gates, and the timed paths then meet the load error described under mapping and timed paths. `make release` builds the ten combinational cells at all twelve states (`signoff/snaq.toml`), four states at a time on two workers each, and leaves the flip-flop out. What CI leaves to the release is named on `signoff/pending`.

## Derates and findings

The derate of an arc is its aged delay less its fresh one, kept at every point of the cell's kit index (`build/derate/<corner>_<profile>.csv`, in the kit library's time unit and at its thresholds). We keep the increase and not a ratio because the shift mostly adds a time: a slow input edge crosses the moved threshold later, whatever the load. The arcs are the timing groups of the written library, so a pin with several side states has a row for each state and one for its default group, whose delay is the slowest state's at each point.

The findings list (`reports/findings/<corner>_<profile>.md`) takes the same increase per arc and output edge, in ps and in percent of the fresh delay, at the index centre and at its largest and smallest point. An arc is flagged where the centre passes the profile's `margin_pct`, and noted where any point does. Each row names the transistors that switch the output on the pin's path. At each static CMOS stage between the pin and the output these are the devices gated by the stage's input whose channel turns on for that input's edge (an NMOS on a rising input, a PMOS on a falling one), and only paths whose last stage gives the arc's output edge count. For xor2_1's pin A with B low and the output rising, that is XN0 (net1 falls) and then XP3.

Each row also gives the share of its centre degradation due to each device that pulls the path's stages once the edge has settled, the series devices that a side input holds on included (marked held on). `snaq findings` ages each such device alone at the centre point and sets its own increase against the increase with every device aged. All runs of a cell load one deck with a 0 V gate-series source on every transistor, and each run sets the sources by `alter`, so fresh, fully aged and single-device runs differ by their shifts alone. Every run of a side state takes one fixed step, a twenty-fifth of its fresh output edges and delays (1 ps at least, 20 ps at most), learnt from a first fresh run at the input edge's own step. A default arc takes its slowest state in every run, so its shares can add up to well over 100 % where the slowest state changes between runs (141.5 % on a22oi_1 A2 at slow_hot10y). The shares of a one-state arc added up to between 94.9 and 105.3 % in the committed reports of slow_hot10y and slow_leo5y.

### Derate bound

`snaq derate` also writes `build/derate/<corner>_<profile>.tcl`, a bound for a quick STA run with the fresh library: one `set_timing_derate -cell_delay -late` per cell, with neither `-rise` nor `-fall`, because OpenSTA picks a cell-delay derate by the input edge. Each cell's factor is its largest aged-to-fresh delay ratio over its arcs and over the kit's index points whose fresh delay is at least 20 ps. The floor applies point by point, so every cell gets a factor, and points below 20 ps are not bounded. A ratio is largest where a slow input drives a light load, because the moved threshold delays the crossing by a time that a short fresh delay cannot hide, so the bound is far above the aged delay at the loads a design sees. It is a bound, not the model.

Our check sources the file in OpenSTA on a one-cell design per cell, with the fresh library, at the derate playback's points of every default arc whose fresh delay is at least 20 ps, and `snaq paths` times the small design the same way. A derated delay below the direct aged ngspice run fails, and nothing above it does. `DeratedArrival.FactorTimesTheFreshLookupOnBothEdges` holds OpenSTA's derated delay to the factor times our own bilinear lookup of the fresh table within 0.1 %.

### Closed-form estimate

The reference's equation 4 gives a delay's relative increase as n*dVth/(VDD - Vth), with n the velocity saturation index of the alpha-power law. We apply it to every arc at the centre of the kit's index, summed over the devices that pull the stages of the arc's switching path once its edge has settled, each term weighted by the device's share of the path's L/W. Two equal devices in series give their mean. The threshold shift already carries the duty cycle, so the equation's activity factor is not applied again. A default arc is taken in the side state that sets its fresh delay.

`decks/iv.sp` sweeps the saturation current of one LV device of each type, sized as in the kit's inv_1, against its gate voltage at the corner, and we fit Id = K*(Vgs - Vth)^n by least squares over gate voltages from VDD/2 to VDD, where the pulling device works while the input passes its 50 % level. In the slow sweep the local exponent falls from about 3 at VDD/2 to about 1.4 at VDD, so n and Vth move with the range, while n/(VDD - Vth), the figure equation 4 uses, moved by about 10 % between fits starting at 0.4 and at 0.7 of VDD (fits of the slow sweep made while building this estimate, not recorded further).

## Error histogram

`snaq plots --corner C --signoff RUN` draws the signed error of our delay and slew entries against the kit's, (own - kit)/kit in percent, from the CSV that the sign-off run wrote when it compared the corner with the kit, in bins of 0.5 % (a value on an edge goes to the bin above). Before it draws, it checks its count of entries against sign-off's and the median of the absolute error against sign-off's figure within 0.1 % of itself, because sign-off's CSV holds six significant digits. The cell furthest from the kit is the one with the largest median absolute error, as sign-off names it.

## Mapping and timed paths

We also use each written library as a timing engineer would, on a small design of our own (`tests/cases/designs/adder4.v`): a 4-bit ripple-carry adder with a carry in, the parity of its eight operand bits, and a 2:1 select between the sum and operand b. `snaq paths` maps it with Yosys (`synth/map.tcl`, `abc -liberty`) onto every library that CI writes, fresh and aged. A library that ABC refuses, or a result with any cell that is not the library's, fails the run with the library's name.

OpenSTA (`sta/paths.tcl`) then times three paths of the mapped netlist. Each comes with a vector that holds every other input constant (`tests/cases/designs/adder4_paths.toml`):

| path | from | to | side inputs |
|---|---|---|---|
| carry | cin | cout | a = 1010, b = 0101, sel = 0 |
| parity | a[0] | parity | a[3:1] = 101, b = 0110, cin = 0, sel = 0 |
| select | sel | y[3] | a = 1001, b = 0010, cin = 0 |

The parity is over the operands and not over the sum, because a carry that ripples through all four bits toggles every sum bit and leaves a sum parity unchanged. Case analysis sets the side inputs, and `sta_cond_default_arcs_enabled` is 0, so that each stage is timed on its own state's `when` group and not also on the default group, which holds the slowest state. The installed OpenSTA (3.1.0) treats every group without a `when` into an output that has conditional groups as a default arc, even a pin's only one. `report_edges` showed o21ai_1's A1 to Y as "Disabled by cond_default" on the kit's own library too (measured while building 9e6825b). So in a cell where any pin has more than one side state, the writer gives every state its own `when` group, which for our cells adds A1 and A2 of o21ai_1. In inv_8, nand2_1 and nor2_1 each pin has one arc and no `when`, and OpenSTA keeps it.

Every input has a slew of 100 ps and every output a load of 10 fF. The slew is like those inside the design at slow, where nets switch in about 60 to 200 ps (measured while building 3ea475a), so the first stage sees a realistic edge, and 10 fF is about three X1 input pins.

ngspice runs the same mapped netlist (`decks/path.sp`) on the very cell netlists of the library's corner state in `build/netlists/`, with the side inputs at their rails and every output loaded. Each input edge is a transient of its own, which starts from the operating point of the vector before the edge, as each edge of the characterisation does, because some internal nodes of the mapped adder take tens of nanoseconds to settle at 125 C. The delay runs from the input's 50 % crossing to the output's last 50 % crossing, and the output must settle within 10 % of the other rail. The step is 5 ps. Each edge must be within 10 % of the ngspice delay. This is an accuracy gate, so a miss fails CI.

OpenSTA also writes the design's SDF, with the default arcs on, because a simulator that does not know the states needs them. A second OpenSTA session reads it back with the library and netlist, and a warning, an error or a cell arc left without a delay fails. `PathSdf.IopathMatchesTheHandLookup` compares the IOPATH of a lone nand2_1 at 130 ps and 17 fF, off the grid in both axes, with a bilinear lookup worked out by hand in the test.

The path step moved the parity path's delays at slow by 0.005 % from a 1 ps step (measured while building 3ea475a). With the falling input in the same transient as the rising one, 1.4 to 2.9 ns later, the falling edges started from a circuit that had not settled. The carry's fall came out 781.2 ps at slow (`make check` on 5dac104), and 786.6 ps with the fall 20 ns after the rise (measured while building af0a3cd). A deck from outside SNAQ, with each edge from a settled circuit at a 0.5 ps step, gave 794.6 ps. That figure came with the request for this change, and its deck and run are not recorded here. From a settled start SNAQ gives 795.0 ps (`make check` on 6cf3d6b), and the deck that `snaq paths` writes for that edge, run by `ngspice -b` at a 0.5 ps step with `.meas` for the crossings, gives 794.8 ps. The parity's fall is 510.3 ps (510.2 ps in `ngspice -b`) and the select's with `sel` falling 267.4 ps (267.4 ps). The commit of those `ngspice -b` runs is not recorded. `PathSettledStart.CarryFallAtSlow` holds the carry's fall to 794.6 ps within 0.5 %.

### The loaded chain

The adder's paths are short and lightly loaded, so we time a second design beside it, a long chain with heavy loads (`tests/cases/designs/chain16.v`). It is written by hand in library cells: sixteen stages of nand2_1 with B high and nor2_1 with B low in turn, starting with nand2_1. Each stage output drives the next stage's A pin and the A pins of four inv_8, whose outputs are design outputs and so take the 10 fF load. The last stage also drives a nand2_1 whose B is low. The one path runs from `a` to the last stage's output `y` with `hi` at 1 and `lo` at 0 (`tests/cases/designs/chain16_paths.toml`), at the adder's slew and load.

| setting | value | reason |
|---|---|---|
| `unloaded = ["y"]` | no load on `y` in OpenSTA or ngspice | `y` is a port only so that the path can end there |
| `[cells]` | 9 nand2_1, 8 nor2_1, 64 inv_8 | the mapping must keep the netlist as written |

`synth/map.tcl` reads the library with `read_liberty -lib`, so the cells are black boxes and Yosys keeps every instance by its own name, inv_8 included. A mapping with any other count of any cell fails, naming the design file, and so does an `unloaded` name that is not an output of the mapped design. The chain goes through the same steps as the adder, in the same run, with the same 10 % bound and, at an aged state, the same derate bound. Each design has its own folder under `build/paths/` and its own section of the report.

### The light chain

A third design holds the tables to lightly loaded nets of the commonest gate (`tests/cases/designs/nand12.v`). Twelve nand2_1 stages are each switched on B with A high. Each of the first eleven drives the next stage's B pin and the A pins of two more nand2_1 with B high, whose outputs are design outputs and take a 5 fF load, so that every net holds three input pins and its slews stay near 100 ps at slow. The last stage drives one nand2_1 B pin with A low. The path runs from `a` to `y` with `hi` at 1 and `lo` at 0 (`tests/cases/designs/nand12_paths.toml`), with `y` unloaded and the mapping held to 35 nand2_1, as for the loaded chain.

## Studies

`snaq study reference` runs the reference's experiments on the kit's cells and writes `reports/reference.md`, each figure of the reference beside ours. Its settings are in `studies/reference.toml`: the typ corner, ten years of stress at 125 C (our calibration temperature, so the 53.16 mV of Fig. 3 (a) comes back by construction), every input high half of the time, and the figures with their cells and the reference's own percentages where its text gives them. A delay is taken at the centre of the kit's index, rise for NBTI and fall for PBTI, and a figure is the largest increase over the cell's arcs. A run ages one mechanism (NBTI shifts every PMOS and leaves every NMOS source at 0 V, PBTI the reverse), both, or the named devices alone. Two gates have no kit cell, the reference's Y = !(A(B+C)+DE) of Fig. 9 and a three-input OAI for Table I, so `cells/studies.sp` builds them from the kit's LV devices with the sizes of a221oi_1 and o21ai_1, whose indices give their centre points (`cells/studies.toml`). Their functions are checked by the operating point of every input vector, and their aged netlists by the sense check, in `OwnGates.FunctionByOperatingPointAndSenseAtTypical`.

One figure of each kind (a mechanism, a device alone, a duty under each reading) is run again from written fresh and aged netlists with the characterisation's own step rule, and must agree within 5 % or 2 ps; `snaq study` fails otherwise.

The figures of `snaq study reference` in `make check` on 69dcc49. The committed report, written again since with more text, gives the same figures.

| reference | gate | reference's figure | ours, single_pair | ours, per_cycle |
|---|---|---|---|---|
| Fig. 3 (a) | PMOS and NMOS shift | 53.16 and 28.08 mV | 53.16 and 30.22 mV | the same |
| Fig. 3 (b) | inverter, NBTI and PBTI | 20.07 and 8.73 % | 9.68 and 5.31 % (inv_1) | the same |
| Fig. 4 and 5 | NAND, NBTI over PBTI | 0.78 | 1.32 (nand2_1) | the same |
| Fig. 4 and 5 | NOR, NBTI over PBTI | 2.19 | 2.45 (nor2_1) | the same |
| Fig. 6 | NOR, NBTI from 20 to 80 % duty over 50 % | 49.5 % | 48.5 % | 28.1 % |
| Fig. 8 | NAND, rail and output device alone | 3.10 and 5.62 % | 4.33 and 5.14 % | the same |
| Fig. 8 | NOR, rail and output device alone | 13.61 and 17.14 % | 6.83 and 8.99 % | the same |
| Fig. 9 | the complex gate, NBTI and PBTI | 21.56 and 7.59 % | 14.10 and 7.46 % | the same |
| Fig. 10 (a) | the complex gate, NBTI at 20 % over 50 % duty | 1.45 | 1.26 | 1.12 |
| Fig. 11 | a221oi_1, P1 and P2 against the device at the output | 6.41 and 14.75 % | 5.85 and 9.11 % | the same |
| Table I | AOI and OAI, NBTI | 23.60 and 21.24 % | 14.08 % (a221oi_1), 13.95 % (our OAI) | the same |

The reference's text gives no 49 %, but its Fig. 6 (a) figures give (23.73 - 13.67) / 20.33 = 49.5 %, which is how we set ours. Our percentages are lower than the reference's in every figure but one, the NAND's rail device of Fig. 8 (4.33 against 3.10 %). Equation 4 with our fit at typ gives 12.0 % for the PMOS shift and 7.2 % for the NMOS shift, and the reference does not give its own devices' figures, so the difference is not traced further. Set against our own inverter, the series devices raise the mechanism of their type as in the reference (PBTI of the NAND 1.39 times the inverter's, against the reference's 1.50), and the device at the output weighs more than the one at the rail, as the reference claims. The per_cycle reading gives a much flatter duty trend than the reference's, and single_pair follows it closely. Frequency is not run (Fig. 7 and 10 (b)). Both readings have no frequency in their mission limit, and the per_cycle recursion's shortfall after one microsecond falls from 4.4e-3 at 83 cycles to 1.2e-3 at 333, about 0.4/N at these counts.

`snaq study stack_aware --corner slow --profile profiles/hot10y.toml` sets the stack-aware rule, in which a series device is stressed only in the vectors that hold its source within 10 % of the supply of its rail, against the gate-only rule, which the libraries, derates and findings use, on every cell with a series chain (`reports/studies/stack_aware.md`). In `make check` on 69dcc49 the largest change to an arc's centre degradation was -2.91 percentage points, on nor3_2 C (20.53 % under the gate-only rule, 17.61 % stack aware).

## Measured errors

Sign-off (`signoff run`, twice in `make check`) gave, in the steps of `make check` run on 83fe1e3 (eight workers), for the ten cells at slow and slow_hot10y (`signoff/ci.toml`) and the six sample cells at the other states (`signoff/corners.toml`). An item's bound is 5 % or 2 ps, and every direct run of sign-off took the driver waveform.

| corner state | median error against the kit's tables | worst arcs item at a grid point | worst arcs item between grid points |
|---|---|---|---|
| slow | 1.72 % | 0.76 %, 16.9 ps (o21ai_1 B1 rise slew when !A1&A2, at 57.6 ps, 300 fF) | 2.61 %, 3.8 ps (nand2_1 A rise delay at 485.1 ps, 2.4 fF) |
| slow_hot10y | not compared (aged) | 0.84 %, 0.5 ps (dfrbp_1 CLK to Q_N fall slew at 640.8 ps, 1 fF) | 3.37 %, 12.1 ps (xor2_1 A default fall delay at 135.3 ps, 31.2 fF) |
| typ | 2.07 % | 0.43 %, 0.1 ps (xor2_1 B fall slew when !A, at 18.6 ps, 3.8 fF) | 2.90 %, 10.7 ps (inv_8 rise delay at 1885 ps, 140.7 fF) |
| fast | 2.36 % | 0.67 %, 0.3 ps (xor2_1 A fall slew when !B, at 1263 ps, 6.6 fF) | 3.55 %, 2.2 ps (inv_8 rise delay at 57.6 ps, 140.7 fF) |
| slow_leo5y | not compared (aged) | 0.60 %, 24.7 ps (xor2_1 A rise slew when !B, at 174 ps, 300 fF) | 2.81 %, 12.0 ps (inv_8 rise delay at 1885 ps, 70.8 fF) |

Our own checks (`snaq check`) compare what we wrote with second runs:

| check | how | bound |
|---|---|---|
| time step | the four grid corners of every pin's slowest state (by its larger delay at the index centre) against a run with a 2 ps step, or a hundredth of the written output edge where that is shorter, stopped once the output has passed its far slew threshold | 0.5 % |
| energy | rise and fall energy of every pin's slowest state at the least load and middle slew against a run whose supply charge ngspice's `meas` integrates, and the supply energy at two loads against (C2 - C1)*V^2 | factor 1.1, same sign |
| capacitance | every input pin's rise and fall capacitance against the mean over every state of the other inputs of the charge from its source that `meas` integrates over the same span as the product, at the kit's middle slew and least load | factor 1.1 |
| leakage | every input state against an operating point of `decks/leakage.sp`, loaded once per cell with each input's level altered | factor 1.1 |
| netlist sense | signs of the aged netlist's sources, and aged rise and fall delays above fresh at the kit index's centre | sign |
| derate playback | for every arc and output edge, at three points off the kit index (a third along the slew interval and two thirds along the load interval, in intervals 1, 3 and the last), the fresh library's delay plus the derate, both looked up bilinearly, against a direct run of the aged netlist | 5 % or 2 ps |
| findings | the first finding's degradation at the centre against a second pair of direct fresh and aged runs at a fixed 1 ps step | 5 % or 2 ps |

The derate playback is an accuracy check. A `check:` row on the pending list cannot excuse it, and `snaq check` refuses such a row.

The reference step shrinks with short edges because inv_8's output edges at 1 fF take 5 to 7 ps at typ and fast, where a 1 ps run was coarser than the characterisation's own step, and the check failed on it at 0.7 % (`snaq check --corner typ`, measured while building d27a5cc).

The second runs are cut to what their figures need. A time-step reference stops once its output has passed the far slew threshold, because delay and slew are taken at the first crossings after the input edge starts, and by the same argument as for the windows above it gives the figures of a run to the settled rail. The energy and capacitance runs stop 10 % after their energy window, and the operating points of every input state come from one load of `decks/leakage.sp` per cell. `TimingOnlyReference.EqualsTheSettledRunOnInv8` holds the two ways, and the findings check's reference, which keeps its 1 ps step and stops the same way, to the same figures on the committed inv_8 netlist within a tenth of the bound. `CheaperReferences.Inv8AtSlowGivesTheFiguresOfEccd675` holds inv_8's energy, capacitance and leakage references at slow to those of eccd675 within 1 %, a tenth of their bound. Because eccd675 drove its inputs with a straight ramp, the test does too, on inv_8 as 742c4e5 wrote it (`tests/cases/liberty/inv8_slow_742c4e5.lib`), whose grid gives the same middle slew.

Each cut was shown to leave the figures as they were. Before af0a3cd the energy and capacitance runs ran for twice 1.3 times the delay plus five slews. In `make check` on 6cf3d6b, every reference value at every CI corner state (518 items at slow, 869 at slow_hot10y, 266 at typ and fast, 399 at slow_leo5y) equalled that of `make check` on eccd675 to the last digit, but for 28 items at typ within 4.3e-9 of themselves. The reference step then went from 1 ps to 2 ps. At slow the 336 time-step references moved by 4.7e-5 of themselves at most (inv_8's fall delay at 2.507 ns and 1 fF), a tenth of the bound being 5e-4, and the check took 107 s of CPU in place of 143 s (both on two workers, run side by side, measured while building 2b0897f). Over every CI corner state, in `make check` on 2b0897f against eccd675, the time-step references moved by 9.1e-5 of themselves at most (inv_8's fall slew at fast, 2.507 ns and 1 fF), and every other reference of the own checks stayed within 4.3e-9 of itself.

| figure, `make check` steps on 5dac104 (eight workers) | slow | slow_hot10y | typ | fast | slow_leo5y |
|---|---|---|---|---|---|
| comparisons, all passed | 518 | 869 | 266 | 266 | 399 |
| worst time step | 0.09 % | 0.09 % | 0.13 % | 0.19 % | 0.08 % |
| worst energy | 1.2 % | 1.7 % | 2.5 % | 5.0 % | 0.9 % |
| worst capacitance | 0.04 % | 0.02 % | 0.02 % | 0.01 % | 0.02 % |
| worst derate playback | | 2.47 %, 8.9 ps | | | 0.87 %, 3.1 ps |

In the same run, the worst time step was nor2_1 A's fall delay at 18.6 ps and 300 fF at fast (455.98 against 456.87 ps). The capacitance check runs over the product's own span (the whole input swing), so it agrees to a few hundredths of a percent. The worst derate playback under hot10y is xor2_1 A's default fall delay at 122.4 ps and 33.8 fF (369.9 against 360.9 ps), and under leo5y the same point (356.3 against 353.2 ps). The worst energy at fast is nand2_1 A's supply energy between 1 and 23.4 fF. An earlier reference run at 1 ps gave 0.39 % at slow (inv_8's fall slew at 18.6 ps and 1 fF, `make check` in CI on 8a9c091), part of it the reference's own error.

The unit tests hold the shift hand calculations for inv_8 under hot10y and leo5y (0.5 %), the temperature law against its closed form at -40, 25, 85 and 125 C, the recursion against its closed form after 10^5 cycles at 83, 166 and 333 MHz (1 %), the per-pin stress of a22oi_1 and mux2_1 under unequal duties, internal nets included, the bilinear lookup off the grid, and the written inv_8 rise delay at 2.507 ns and 47.55 fF against a direct run. They also run the time-step check on the committed slow library's inv_8, and the derate playback and the findings check on its slow_hot10y library with inv_8 aged as `snaq age` ages it, so that a fault in a check's own code fails a unit test and not only `make check`.

The timed paths (`snaq paths`, `reports/paths/`) gave, in the steps of `make check` run on the tree of 087967d (eight workers), against ngspice on the same cell netlists (the edge is the path input's):

| path | edge | slow | slow_hot10y |
|---|---|---|---|
| carry | rise | 838.3 against 820.2 ps, +2.21 % | 969.0 against 946.1 ps, +2.43 % |
| carry | fall | 811.9 against 795.2 ps, +2.10 % | 909.7 against 892.1 ps, +1.98 % |
| parity | rise | 598.9 against 589.6 ps, +1.58 % | 680.2 against 668.6 ps, +1.73 % |
| parity | fall | 552.2 against 517.8 ps, +6.64 % | 631.3 against 589.9 ps, +7.00 % |
| select | rise | 301.0 against 301.7 ps, -0.25 % | 339.3 against 340.2 ps, -0.26 % |
| select | fall | 264.3 against 272.3 ps, -2.95 % | 298.3 against 307.3 ps, -2.94 % |
| loaded chain | rise | 20059.5 against 20788.5 ps, -3.51 % | 23282.9 against 23978.6 ps, -2.90 % |
| loaded chain | fall | 11655.4 against 11794.4 ps, -1.18 % | 13278.3 against 13333.1 ps, -0.41 % |
| light chain | rise | 1559.6 against 1560.0 ps, -0.03 % | 1762.3 against 1766.6 ps, -0.25 % |
| light chain | fall | 1539.3 against 1542.4 ps, -0.20 % | 1744.5 against 1751.6 ps, -0.41 % |

On the corner sample's libraries (the same run), the adder mapped onto 39 cells (1 inv_8, 24 nand2_1, 14 xor2_1):

| path | edge | typ | fast | slow_leo5y |
|---|---|---|---|---|
| carry | rise | 483.5 against 472.5 ps, +2.33 % | 328.3 against 322.1 ps, +1.95 % | 803.4 against 778.8 ps, +3.15 % |
| carry | fall | 523.8 against 510.3 ps, +2.66 % | 356.4 against 347.6 ps, +2.52 % | 883.3 against 856.8 ps, +3.09 % |
| parity | rise | 415.0 against 413.7 ps, +0.31 % | 275.2 against 274.6 ps, +0.22 % | 691.4 against 686.4 ps, +0.73 % |
| parity | fall | 373.0 against 347.2 ps, +7.44 % | 252.5 against 235.1 ps, +7.42 % | 615.1 against 567.7 ps, +8.34 % |
| select | rise | 152.1 against 147.0 ps, +3.44 % | 105.5 against 101.7 ps, +3.77 % | 246.9 against 238.8 ps, +3.39 % |
| select | fall | 145.1 against 140.5 ps, +3.29 % | 98.7 against 95.4 ps, +3.45 % | 236.6 against 229.1 ps, +3.27 % |
| loaded chain | rise | 12992.0 against 13638.8 ps, -4.74 % | 8791.0 against 9304.3 ps, -5.52 % | 21541.4 against 22248.7 ps, -3.18 % |
| loaded chain | fall | 7552.9 against 7761.9 ps, -2.69 % | 5118.0 against 5306.1 ps, -3.55 % | 12415.5 against 12512.8 ps, -0.78 % |
| light chain | rise | 1005.2 against 992.4 ps, +1.29 % | 699.3 against 676.6 ps, +3.36 % | 1661.4 against 1662.6 ps, -0.07 % |
| light chain | fall | 996.8 against 985.9 ps, +1.11 % | 692.8 against 671.2 ps, +3.22 % | 1640.6 against 1644.5 ps, -0.23 % |

OpenSTA times most of the adder's edges slow of ngspice and the loaded chain fast. The light chain is within 0.41 % at the three slow states and 1.1 to 3.4 % slow at typ and fast. The worst edges are the parity's fall at slow_leo5y (+8.34 %) and the loaded chain's rise at fast (-5.52 %).

In the same run, the two slow libraries map the adder onto the same 32 cells (1 inv_8, 3 mux2_1, 11 nand2_1, 1 nor2_1, 2 o21ai_1, 14 xor2_1). Its stages are further off than its paths: on the parity path's fall at slow, xor2_1's A to X rising stage comes out 176.6 ps against 147.8 ps in ngspice, and the next stage 171.4 against 173.0 ps. xor2_1's output switches in every state of its other input, so the mean over the states leaves its pins' capacitance as it was. A trial of `snaq paths --corner typ` on a five-cell library (inv_8, nor3_2, nand2_1, nor2_1, buf_1), run with the program of 087967d in a scratch copy of the tree, maps the adder onto 91 cells, among them nor2_1 and nor3_2 gates with an input held by a controlling side input. Its parity fall came out 435.9 ps against 418.1 ps (+4.25 %), and every path of the three designs within -4.74 and +4.25 %. That library is not one that CI writes.

On the loaded chain at slow, every stage but the first is within 7.6 % of ngspice, the largest being nand2_1's A to Y falling stage with the input rising (1262.5 against 1365.4 ps). The first stage, driven by the 100 ps input edge and not by a 1 ns edge from the stage before it, is slow (489.6 against 410.4 ps with the input falling). The internal slews at slow are about 0.9 and 1.2 ns at about 0.1 pF, inside the library's index. On the light chain at slow every stage is within 5.3 % (nand2_1's B to Y falling stage, 141.9 against 134.8 ps).

Each loaded chain edge took 28 to 35 s of CPU at slow and slow_hot10y, against 2 to 5 s for an adder edge, with two states run side by side. The window of three times the longest arrival is 57.3 ns at slow, and the falling edge's output crosses its 50 % level at 12.0 ns. `ngspice -b` on the two slow decks gave the same delays at a stop of 28.9 ns (1.5 times the longest arrival plus four slews) in 16.8 and 14.5 s of CPU, against 30.3 and 35.1 s at the full window. We keep the window rule as it is.

### Histogram, closed form and derate bound

In the steps of `make check` run on 83fe1e3 (eight workers), `snaq plots` drew the three histograms from sign-off's own CSVs, and its check agreed with sign-off at every corner:

| corner | entries, ours and sign-off's | median absolute error, ours and sign-off's | median signed error, delay and slew | furthest cell |
|---|---|---|---|---|
| slow | 15932 and 15932 | 1.71746 and 1.71746 % | -0.07 and -0.14 % | inv_8, 3.38 % |
| typ | 5140 and 5140 | 2.06767 and 2.06767 % | -0.95 and -0.90 % | inv_8, 4.33 % |
| fast | 5704 and 5704 | 2.35674 and 2.35674 % | -1.01 and -1.36 % | inv_8, 4.93 % |

The fit at slow, from 0.54 to 1.08 V of gate voltage, gave n = 1.841 and Vth = 0.422 V for the NMOS and n = 1.904 and Vth = 0.384 V for the PMOS, with the fitted current at most 17 % and 8 % off the sweep, at the low end of the range. The estimate against the simulated degradation at the centre of the kit's index (`reports/closed_form_<state>.md` has it by cell):

| state | arcs | median difference | worst difference |
|---|---|---|---|
| slow_hot10y | 92 | -0.32 points | -4.32 points, xor2_1 B default rise (XN1, XP2, XP3) |
| slow_leo5y | 30 | +0.02 points | -2.15 points, the same arc |

Every cell's bound came from the largest slew and the least load of its index (2.507 ns, 1 fF), where a short fresh delay meets the full shift of a slow input's crossing:

| cell | slow_hot10y | slow_leo5y |
|---|--:|--:|
| a22oi_1 | 1.615 | |
| mux2_1 | 1.384 | |
| xor2_1 | 1.652 | 1.252 |
| o21ai_1 | 1.527 | |
| nor3_2 | 1.673 | 1.253 |
| nand2_1 | 1.720 | 1.267 |
| nor2_1 | 1.615 | 1.223 |
| buf_1 | 1.456 | 1.172 |
| inv_8 | 2.192 | 1.404 |

At the derate playback's points whose fresh delay is at least 20 ps (126 at slow_hot10y, 66 at slow_leo5y), the fresh library under the bound came out 16.9 to 106.8 % above the direct aged runs at slow_hot10y (least on mux2_1's S fall at 1.678 ns and 0.26 pF) and 8.8 to 34.8 % above them at slow_leo5y (least on buf_1's rise at the same point). On the two designs it gave, against the aged paths in ngspice:

| path | edge | slow_hot10y | slow_leo5y |
|---|---|---|---|
| carry | rise | 1497.2 against 946.1 ps, +58.3 % | 1003.2 against 778.8 ps, +28.8 % |
| carry | fall | 1452.3 against 892.1 ps, +62.8 % | 1100.2 against 856.8 ps, +28.4 % |
| parity | rise | 998.1 against 668.6 ps, +49.3 % | 815.7 against 686.4 ps, +18.8 % |
| parity | fall | 921.0 against 589.9 ps, +56.1 % | 730.4 against 567.7 ps, +28.7 % |
| select | fall | 416.5 against 340.2 ps, +22.4 % | 312.4 against 238.8 ps, +30.8 % |
| select | rise | 365.8 against 307.3 ps, +19.0 % | 299.3 against 229.1 ps, +30.7 % |
| chain | rise | 33601.4 against 23978.6 ps, +40.1 % | 25102.3 against 22248.7 ps, +12.8 % |
| chain | fall | 19530.4 against 13333.1 ps, +46.5 % | 14584.9 against 12512.8 ps, +16.6 % |

The bound is safe and loose. It is meant for a first STA run, and the derate file and the aged libraries are the model.

## The release

`make release` on 087967d wrote all twelve corner states with their derates, findings, own checks, timed paths, closed-form tables and plots in 43.5 minutes, on six cores (three states at a time on two workers each), and sign-off (`signoff run signoff/snaq.toml`) ended SIGNOFF PASS. A `.ci/run` shared the host on the other two cores for the first 34 minutes. Its reports are in `reports/release/`. No transient was aborted.

| corner state | own checks | worst arcs item between grid points | worst timed path |
|---|---|---|---|
| typ | 660, all passed | 2.90 %, 10.7 ps (inv_8 rise delay at 1885 ps, 140.7 fF) | parity fall, 359.6 against 337.8 ps, +6.46 % |
| typ_hot10y | 1335, all passed | 2.70 %, 19.0 ps (a221oi_1 C1 default rise delay at 796.4 ps, 31.2 fF) | parity fall, 403.9 against 378.0 ps, +6.86 % |
| typ_leo5y | 1335, all passed | 2.72 %, 1.8 ps (mux2_1 A1 rise slew when A0&S at 951.9 ps, 2.4 fF) | parity fall, 380.9 against 356.9 ps, +6.74 % |
| typ_geo15y | 1335, all passed | 2.45 %, 5.7 ps (a22oi_1 B2 fall delay when !A1&A2&B1 at 1885 ps, 2.4 fF) | parity fall, 393.0 against 367.7 ps, +6.89 % |
| slow | 660, all passed | 2.61 %, 3.8 ps (nand2_1 A rise delay at 485.1 ps, 2.4 fF) | parity fall, 552.2 against 517.8 ps, +6.64 % |
| slow_hot10y | 1335, all passed | 3.37 %, 12.1 ps (xor2_1 A default fall delay at 135.3 ps, 31.2 fF) | parity fall, 631.3 against 589.9 ps, +7.00 % |
| slow_leo5y | 1335, all passed | 2.81 %, 12.0 ps (inv_8 rise delay at 1885 ps, 70.8 fF) | parity fall, 590.4 against 552.0 ps, +6.96 % |
| slow_geo15y | 1335, all passed | 3.00 %, 19.1 ps (inv_8 rise delay at 1885 ps, 140.7 fF) | parity fall, 612.4 against 571.7 ps, +7.13 % |
| fast | 660, all passed | 3.55 %, 2.2 ps (inv_8 rise delay at 57.6 ps, 140.7 fF) | parity fall, 243.5 against 228.6 ps, +6.52 % |
| fast_hot10y | 1335, all passed | 3.63 %, 1.4 ps (mux2_1 S default rise slew at 951.9 ps, 3.8 fF) | parity fall, 269.9 against 252.1 ps, +7.07 % |
| fast_leo5y | 1335, all passed | 3.57 %, 0.6 ps (inv_8 fall delay at 38.1 ps, 9.7 fF) | parity fall, 256.0 against 239.7 ps, +6.82 % |
| fast_geo15y | 1335, all passed | 2.67 %, 4.1 ps (inv_8 rise delay at 951.9 ps, 70.8 fF) | parity fall, 263.0 against 245.9 ps, +6.97 % |

The worst arcs item between grid points is taken here by its size against the bound, and for a default arc against its slowest state's run. The worst timed path is the parity path's fall at slow_geo15y (+7.13 %). The adder came out within -3.05 and +7.13 %, the loaded chain within -5.52 and -0.41 % and the light chain within -0.41 and +3.36 % at every state, and every path edge at every state is within its bound.

In the same release, sign-off passed 7961 of 7961 arcs items and gave kit medians of 2.16 % at typ, 1.57 % at slow and 2.47 % at fast over the ten cells.

The findings of the same release at the centre of the kit's index, against each profile's 10 % margin:

| profile | corner | cells past at the centre | arcs past at the centre | largest at the centre |
|---|---|---|---|---|
| hot10y (10 years, 125 C, 20 %) | typ | 10 of 10 | 74 of 144 | nor3_2 A default cell_rise, 128.9 ps, 17.93 % |
| | slow | 10 of 10 | 79 of 144 | nor3_2 A default cell_rise, 232.2 ps, 21.25 % |
| | fast | 10 of 10 | 72 of 144 | nor3_2 A default cell_rise, 73.2 ps, 15.69 % |
| leo5y (5 years, 55 C, 50 %) | typ | 0 of 10 | 0 of 144 | xor2_1 B default cell_rise, 39.8 ps, 7.44 % |
| | slow | 0 of 10 | 0 of 144 | xor2_1 B when A cell_rise, 69.6 ps, 8.83 % |
| | fast | 0 of 10 | 0 of 144 | xor2_1 B default cell_rise, 23.7 ps, 6.55 % |
| geo15y (15 years, 85 C, 50 %) | typ | 7 of 10 | 46 of 144 | xor2_1 B default cell_rise, 62.7 ps, 11.72 % |
| | slow | 10 of 10 | 72 of 144 | xor2_1 B when A cell_rise, 110.4 ps, 14.00 % |
| | fast | 3 of 10 | 9 of 144 | xor2_1 B default cell_rise, 37.1 ps, 10.25 % |

Under leo5y no arc passes the 10 % margin at any corner, and under hot10y every cell does at every corner. A 50 % duty stresses both devices of a stage equally, so the rising output of xor2_1 leads under leo5y and geo15y. Under hot10y's 20 % duty, the series PMOS stack of nor3_2 leads. The slow corner degrades most in percent, and fast least.

## Cost

CI is budgeted in CPU seconds, because hosts differ. The same tree (eccd675) took 1942 s of `make check` on one host and 3447 s on another, both on two cores. `.ci/run` prints the CPU time of `make check` (user and sys, its children's included) beside its wall time.

Step by step, `make check` on eccd675 and on 6cf3d6b, run side by side on one host (an eight-core AMD EPYC virtual machine, each run pinned to two cores of its own, with an empty HOME and a cold ccache, while compiles and short ngspice runs of ours came and went on the other four):

| step | eccd675 CPU | eccd675 wall | 6cf3d6b CPU | 6cf3d6b wall |
|---|--:|--:|--:|--:|
| build | 291 s | 149 s | 252 s | 132 s |
| unit tests | 8 s | 9 s | 17 s | 18 s |
| characterisation, slow | 587 s | 296 s | 450 s | 226 s |
| characterisation, slow_hot10y, with derates and findings | 742 s | 373 s | 556 s | 279 s |
| characterisation, typ | 178 s | 91 s | 190 s | 97 s |
| characterisation, fast | 243 s | 122 s | 167 s | 85 s |
| characterisation, slow_leo5y, with derates and findings | 232 s | 117 s | 153 s | 78 s |
| own checks, slow | 411 s | 207 s | 165 s | 83 s |
| own checks, slow_hot10y | 371 s | 187 s | 227 s | 115 s |
| own checks, typ | 136 s | 72 s | 53 s | 27 s |
| own checks, fast | 103 s | 52 s | 45 s | 23 s |
| own checks, slow_leo5y | 165 s | 84 s | 71 s | 37 s |
| timed paths, five libraries | 86 s | 86 s | 102 s | 103 s |
| sign-off, ci.toml (with the four faults) | 479 s | 247 s | 225 s | 125 s |
| sign-off, corners.toml | 34 s | 19 s | 28 s | 16 s |
| `make check` | 4069 s | 2114 s | 2705 s | 1448 s |

On 2b0897f, which takes the time-step references at 2 ps, `.ci/run` on a clean clone with an empty HOME gave `make check` 2387 s of CPU (2293 s user and 94 s sys) and 1270 s of wall time. `make check` on eccd675, run side by side with it on the same host, took 3756 s of CPU (3604 s and 153 s) and 1943 s, so the CPU came down to 0.64 of eccd675's. Both sign-off configurations ended in SIGNOFF PASS in both runs. The slower host that took 3447 s for eccd675's `make check` would take about 1.77 times 1270 s, or 37 minutes.

The run of 6cf3d6b stopped at its last step, which compares the reports with the committed ones and takes well under a second, because its timed-path reports were not committed yet. The two runs did not end together, and the last 11 minutes of eccd675's ran alone, which lowers its figures a little. A typ characterisation of the six sample cells run side by side with eccd675's gave 189 s against 216 s (the other run's commit is not recorded), so the typ row above, where 6cf3d6b came out slower, is noise of that size.

On 69dcc49, which adds the studies and the findings' shares, `.ci/run` on a clean clone with an empty HOME and nothing else running on the host gave `make check` 2394 s of CPU (2287 s user and 107 s sys) and 1275 s of wall time, with both sign-off configurations at SIGNOFF PASS, about 38 minutes on the slower host. Run again on the same clone, pinned to two cores, the new steps took:

| step | CPU | wall |
|---|--:|--:|
| `snaq study reference` | 31 s | 16 s |
| `snaq study stack_aware` at slow_hot10y | 19 s | 13 s |
| `snaq findings` at slow_hot10y, with the shares | 14 s | 7 s |
| `snaq findings` at slow_leo5y, with the shares | 5 s | 3 s |

Every centre run of a side state takes a twenty-fifth of its fresh edges and delays as its step. Their first form, at a fixed 1 ps, took about 320 s of CPU for the two findings runs and 430 s for the reference study (on cores shared with other work), and gave figures within 0.02 percentage points of the present ones.

What the cuts are, none of which drops a cell, a side state, a grid point, a check or a bound:

| cut | where it shows |
|---|---|
| each characterisation run as long as its energy window and no longer | characterisation |
| time-step references stopped once the output has passed its far slew threshold, and taken at 2 ps where the output edge allows | own checks |
| energy and capacitance references stopped 10 % after their energy window; one load of the leakage deck per cell | own checks |
| the fault builds compile the characterisation and its checks only, not the reports, paths and writer, and share objects through ccache | sign-off, ci.toml |
| the unit tests compiled unoptimised | build |

The timed paths cost more than on eccd675, because each path loads its deck twice and finds two operating points.

The flip-flop joined CI on c3d719d. `.ci/run` on clean clones with an empty HOME, each pinned to two cores of its own, c3d719d beside 68c6f25 (started 90 s apart, so that their package installs do not collide), gave:

| tree | `make check` wall | CPU (user and sys) | sign-off |
|---|--:|--:|---|
| 68c6f25 | 1552 s | 2902 s | SIGNOFF PASS, both configurations |
| c3d719d | 2218 s | 3954 s | SIGNOFF PASS, both configurations |

The last 11 minutes of c3d719d's run had the host to themselves, which lowers its figures a little. The CPU grew by 1052 s (36 %). Of that, in the same run, the flip-flop's characterisation took 620 s (310 s at each state) and its own checks 317 s (149 s at slow and 168 s at slow_hot10y, the playback included). The rest is its sign-off items, findings shares and unit tests. A first `.ci/run` of c3d719d, alone on the host on cores 0 and 1, took 2597 s of wall time and 4652 s of CPU. CI stays under 45 minutes on two cores of this host, so the corner sample keeps its six cells.

The driver waveform came with c200446. `.ci/run` on clean clones with an empty HOME, c200446 beside 742c4e5, each pinned to two cores of its own and started 90 s apart, gave:

| tree | `make check` wall | CPU (user and sys) | sign-off |
|---|--:|--:|---|
| 742c4e5 | 1680 s | 2992 s | SIGNOFF PASS, both configurations |
| c200446 | 2473 s | 4163 s | SIGNOFF PASS, both configurations |

The last 12 minutes of c200446's run had the host to themselves. The CPU grew by 1171 s (39 %). Of that, in the same runs, the characterisation took 600 s more (2099 s against 1499 s over the five states) and our own checks 223 s more (747 s against 524 s), because every run is longer by the waveform's tails. The chain's path runs took 281 s of ngspice CPU. Since then the five states' timed paths run two at a time (`PATH_STATES` in the Makefile), because each is one process.

The light chain came with b658442 and the capacitance of the held states with 087967d. `.ci/run` on a clean clone of 087967d, with an empty HOME and pinned to two cores while `make release` ran on the other six, took 1950 s of wall time for `make check` and 3611 s of CPU (3494 s user and 117 s sys), with both sign-off configurations at SIGNOFF PASS. Each light chain edge took 1.3 to 2.3 s of CPU in that run.

`make bench` (`reports/bench.md`) characterises slow fresh on two workers and prints what each cell cost. In `make bench` on ba3d6c2, whose report is committed with it, with another `make check` on the host for the first part of the run, the nine cells took 526 s of CPU, with 141 windows lengthened and no transient aborted. It also runs 20 fixed points of inv_8 and a22oi_1 once in one session and once as one `ngspice -b` process per point on the same deck template, and the process per point took 3.47 times the wall time, mostly in loading the models 20 times.
