# SNAQ

SNAQ tells a space electronics team which IHP SG13G2 standard cells and timing arcs will age beyond their timing margin over a mission. It works out the stress fraction of every transistor from the mission profile, turns it into a threshold shift with the BTI method of "BTI Impact on Logical Gates in Nano-scale CMOS Technology", writes that shift into the kit netlist as a gate-series voltage source, and characterises the fresh and the aged cell through libngspice. The results are NLDM Liberty files that OpenSTA and Yosys read.

CI builds ten cells at the slow corner, fresh and aged under `hot10y`: the six of the statement of work (`sg13g2_inv_8`, `sg13g2_nor3_2`, `sg13g2_a22oi_1`, `sg13g2_o21ai_1`, `sg13g2_mux2_1`, `sg13g2_xor2_1`), `sg13g2_nand2_1`, `sg13g2_nor2_1` and `sg13g2_buf_1`, which a mapped design needs, and the flip-flop `sg13g2_dfrbp_1` with its clock-to-output and reset arcs. A Yosys script maps a one-flop design onto each of those two libraries with `dfflibmap` (`make flops`). The flip-flop's constraints are not built yet. Its corner sample builds six whole cells (`sg13g2_inv_8`, `sg13g2_nor3_2`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_buf_1`, `sg13g2_xor2_1`) at typ and fast, fresh, and at slow under `leo5y`. The release builds the ten combinational cells, `sg13g2_a221oi_1` too, at the three corners, fresh and under each of the three profiles, and leaves the flip-flop out. Everything else that the statement of work asks for, and what CI leaves to the release, stands in `signoff/pending`, one row each, with its reason.

## Setting up

Two commands do all of it on a machine with the kit and the tools below:

| command | what it does |
|---|---|
| `make run` | builds SNAQ and runs the main job: the driver waveform, then the `hot10y` profile at the slow corner, fresh and aged, with its derates and findings, into `build/` |
| `make check` | the unit tests, the main job, the corner sample, our own checks on what they wrote, the timed paths, `signoff run` of `signoff/ci.toml` and `signoff/corners.toml`, the histograms and closed-form plots, and a comparison of the reports it wrote with the committed ones |

`make release` builds the release into `build/` and runs `signoff run signoff/snaq.toml`, four corner states at a time on two workers each. It is not part of CI. Its findings, timed paths, closed-form tables and plots go to `reports/release/`, so that they never overwrite the reports that CI writes and compares. The ones committed there were written by `make release` on 087967d, which ended in SIGNOFF PASS. Each finished step leaves a stamp in `build/release/`, and `make release` run again after a failure goes on from the stamps. Delete `build/release` to start it over. `make unit` builds and runs the unit tests alone. `make bench` measures what a corner state costs (see below). `.ci/run` installs the Debian packages, prints `signoff/pending`, calls `make check` and prints its wall time and its CPU time (user and sys, its children's included).

SNAQ needs:

| what | where it comes from |
|---|---|
| GoogleTest, toml++, nlohmann-json, fmt, Eigen, gnuplot, CMake, ccache (for the builds of the sign-off faults) | Debian (`.ci/run` installs them) |
| libngspice from ngspice 45 | the machine's build in /usr/local |
| Yosys and OpenSTA (`yosys`, `sta`) | the machine's builds on PATH |
| the IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | the machine's sign-off command, a tool the project needs |

Sign-off is `signoff run` on a configuration in `signoff/`: `ci.toml` for the ten cells at slow and slow_hot10y, `corners.toml` for the corner sample, and `snaq.toml` for the release. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on `signoff/pending`.

## The flow

| step | command | writes |
|---|---|---|
| driver waveform | `snaq waveform --corner slow` | `signoff/waveform.toml`, the input edge of every table and of sign-off's own runs, from a chain of the kit's inv_1 into 50 fF capacitors |
| stress | `snaq stress --corner slow --profile profiles/hot10y.toml` | the stress fraction of every transistor, from one DC operating point per input vector |
| ageing | `snaq age --corner slow --profile profiles/hot10y.toml` | `build/netlists/slow/` (fresh), `build/netlists/slow_hot10y/` (aged), `build/bti/hot10y.csv` |
| characterisation | `snaq characterise --corner slow [--profile ...]` | `build/lib/<corner>[_<profile>]/snaq_*.lib` and the tables behind it in `build/tables/` |
| derates | `snaq derate --corner slow --profile profiles/hot10y.toml` | `build/derate/slow_hot10y.csv`, the aged delay less the fresh one per arc and edge on the kit's index, and `build/derate/slow_hot10y.tcl`, one late cell-delay derate per cell for a quick STA run with the fresh library |
| findings | `snaq findings --corner slow --profile profiles/hot10y.toml` | `build/findings/slow_hot10y.csv` and `reports/findings/slow_hot10y.md`, every arc against the profile's margin, with the share of each path device measured by ageing it alone at the centre |
| own checks | `snaq check --corner slow [--profile ...]` | `build/checks/<corner>[_<profile>]/report.txt` |
| timed paths | `snaq paths --corner slow [--profile ...]` | `reports/paths/<corner>[_<profile>].md`, and each mapped design, its SDF and the path decks in `build/paths/<corner>[_<profile>]/<top>/` |
| accuracy rows | `snaq pending` | no file, but it fails on any row of `signoff/pending` keyed to an accuracy check (the kit median, the arcs, the derate playback, the timed paths) |
| committed reports | `snaq reports FILE...` | no file, but it fails on any report that differs from its committed copy (`git show HEAD:FILE`), but for a generator line at its top |
| histogram | `snaq plots --corner slow --signoff ci` (after `signoff run`) | `reports/plots/kit_error_slow.svg`, the signed error of our delay and slew entries against the kit's tables, from the sign-off run's own comparison, and its data in `build/plots/` |
| closed form | `snaq plots --corner slow --profile profiles/hot10y.toml` | `reports/plots/closed_form_slow_hot10y.svg` and `reports/closed_form_slow_hot10y.md`, the reference's equation 4 on each arc's switching path against the simulated degradation |
| recompute | `snaq study reference` | `reports/reference.md`, the reference's figures recomputed on the kit's cells at typ, with the settings and figures of `studies/reference.toml` and two gates of ours in `cells/studies.sp` |
| stack-aware stress | `snaq study stack_aware --corner slow --profile profiles/hot10y.toml` | `reports/studies/stack_aware.md`, every cell with a series chain under the gate-only rule and the stack-aware one |
| benchmark | `snaq bench --corner slow` (after `snaq age`) | `reports/bench.md`, from a characterisation into `build/bench/` |

`snaq help` and `snaq VERB --help` print the usage of every verb. Each verb is one file in `src/verbs/`.

`findings`, `paths` and `study` take `--reports FOLDER` (default `reports`), which the release sets to `reports/release`. Every verb but `paths`, `pending` and `reports` takes `--cells A,B` (default: every cell of `cells/cells.toml` not marked `release_only`) and `--jobs N` (default: the number of cores). Each job runs in a worker process of its own, with its own run folder under `build/runs/` (by verb and corner state, so that several states can run at once) and one ngspice thread.

The findings list is the answer to the team's question. Each row is one timing arc and output edge, with the transistors on its path, their stress and shift, and the delay increase at the centre of the kit's index, the largest and the smallest over the index, flagged where they pass the profile's `margin_pct`. The derate file gives the same increase at every index point, in the kit library's units, to be added to the kit's own tables. CI writes the findings of slow_hot10y and slow_leo5y over its samples, and the release writes them over the ten combinational cells at every aged state, in `reports/release/findings/`.

A mission profile is a small TOML file:

| field | meaning | range |
|---|---|---|
| `years` | mission length | above 0 |
| `temperature` | stress temperature, C, which scales N_IT from 125 C by the sixth root of an Arrhenius factor on D_H2 (0.49 eV unless the profile overrides it) | -40 to 125 |
| `duty` | share of time an input is high: one number, or a table by pin with an optional `default` | 0 to 1 |
| `frequency_mhz` | input toggle frequency, which only `relaxation = "per_cycle"` needs and which may be left out otherwise | above 0 |
| `margin_pct` | timing margin the findings are judged against | 0 to 100 |
| `relaxation` | `single_pair` (default) or `per_cycle`, the two readings of equation 2 in the Method document | |
| `activation_energy_ev` | activation energy of D_H2 in place of 0.49 eV, given only with its source | above 0, at most 2 |
| `activation_energy_source` | the document the override is taken from | non-empty text |

A field out of range, or missing where it is needed, is refused with a message that names it.

## Written libraries

The committed samples in `lib/` come from two make targets. `make run` writes the main job's two (slow, fresh and under hot10y), and `make sample` writes the three of CI's corner sample (typ and fast fresh, and slow under leo5y). `make check` runs both, and sign-off compares each committed library with the one just built (`signoff/ci.toml` for the first two, `signoff/corners.toml` for the other three). Each begins with a line naming its generator and run.

| library | corner | profile | written by |
|---|---|---|---|
| `snaq_slow_1p08V_125C` | mos_ss, 1.08 V, 125 C | fresh | `make run` |
| `snaq_slow_1p08V_125C_hot10y` | mos_ss, 1.08 V, 125 C | 10 years at 125 C, 20 % duty on every data input (dfrbp_1's clock at 50 %, its reset inactive) | `make run` |
| `snaq_typ_1p20V_25C` | mos_tt, 1.20 V, 25 C | fresh | `make sample` |
| `snaq_fast_1p32V_m40C` | mos_ff, 1.32 V, -40 C | fresh | `make sample` |
| `snaq_slow_1p08V_125C_leo5y` | mos_ss, 1.08 V, 125 C | 5 years at 55 C, 50 % duty on every input | `make sample` |

Every table point is driven by the driver waveform of `signoff/waveform.toml`, a gate's output edge scaled to the table's slew, which each library also gives as its `normalized_driver_waveform` and sign-off's configurations include. Each input pin of a combinational cell has the mean of its charge over the swing over every state of the other inputs as its capacitance. An aged library is characterised at its corner's own temperature, and the profile's stress temperature only sets the shift. Units and thresholds are read from the header of the kit's library at the same corner, each cell's index from its own tables there, and its area from the kit's LEF. Every value in a table is from our own ngspice runs. The Method document describes the method and its measured errors, and the Design review document the review of the plan and the faults found since.
