# bitchirp

bitchirp is a 24 GHz push-push VCO macro on IHP SG13G2 for an FMCW radar chip.
Two cross-coupled NMOS cores oscillate near 12 GHz on the two windings of one
transformer, locked in phase (the even mode) by its coupling. The second
harmonic flows as common-mode current into each winding's centre tap, where the
supply feed resonates the tap's common-mode network near 24.1 GHz. A cascode
buffer sums the two taps into a 50 ohm load, so no doubler is needed. A band
code picks one of eight bands and VTUNE tunes continuously within it. A
self-test sequencer runs core A alone, core B alone and both, and reads a peak
detector on a tank node through a latched comparator, so a dead core cannot
hide behind its twin.

```
           VDD                      VDD
            |                        |
         trap A                   trap B        feed resonant near 24.1 GHz, Q 10
            | CTA                    | CTB
  TPA -[ coil A ]- TNA     TPB -[ coil B ]- TNB     0.83 nH each, k 0.5, Q 15
    |                |       |                |
    +--- vco_core A -+       +--- vco_core B -+     pair, tail, varactors, 3-bit bank
             |                        |
  bias: IREF -> always-on reference -> filtered tail line TAILG (both tails)
        VB_VAR (threshold tracking), VB_BUF (filtered), VB_DET (EN_RF)
  EN_A, EN_B -> each core's tail switches, which steer its tail current
  CTA + CTB -> buffer (two CS, one cascode, 24 GHz coil) -> RFOUT -> 50 ohm
  TPA -> peakdet -> comparator (VTH, STROBE) -> COMP
  selftest_seq (200 MHz): CLK RST_N TEST EN COMP -> EN_A EN_B EN_RF STROBE SO SO_VALID DONE
```

## Results

The two cores are drawn (layout/vco_core.py) and every bench of the macro
simulates vco_core's extracted netlist, capacitance only, with each device's
parallel fingers merged into one instance of ng fingers, as `make layout`
writes it (layout/merge_fingers.py), and the extracted figures need that
netlist. The kit's MOS model divides its outer fringe capacitance by ng,
so a netlist with one instance per finger, as Magic writes it, carries more
gate capacitance and simulates well below the band. A chip team that
re-extracts the core must merge the fingers the same way. The transformer,
traps and buffer coil are lumped models, and the buffer, bias, detector and
comparator are still schematics. The figures below come from `signoff run
signoff/bitchirp.toml` and `signoff run signoff/vco_core.toml`, as `make check`
runs them. "Worst" is the worst value over the corners named, and over the 40
fixed-seed mismatch samples where the row has them. signoff's own table calls
these rows "met on the schematic", because in a configuration of kind models
it says so while any block is a schematic.

| Row | Figure | Limit | Worst | Corners | Source | Made by |
|---|---|---|---|---|---|---|
| main_typical | main.f_out_ghz | 23.9 to 24.35 GHz | 24.070 GHz | tt | extracted core | `signoff run`, bench main |
| main_every_corner | main.f_out_ghz | 23.9 to 24.35 GHz | 24.070 to 24.116 GHz | all four | extracted core | `signoff run`, bench main |
| output_power | main.p_out_dbm | at least -18 dBm | -13.97 dBm (slow_hot), -8.33 at tt | all four | extracted core | `signoff run`, bench main |
| fundamental_rejection | main.h1_rej_db | at least 30 dB | 80.2 dB (slow_hot) | all four | extracted core | `signoff run`, bench main |
| supply_power | main.p_supply_mw | at most 30 mW | 14.4 mW | tt | extracted core | `signoff run`, bench main |
| tuning_bottom | tuning.f_bottom_ghz | at most 23.9 GHz | 23.608 GHz (slow_cold) | all four | extracted core | `signoff run`, bench tuning |
| tuning_top | tuning.f_top_ghz | at least 24.35 GHz | 24.504 GHz (slow_hot) | all four | extracted core | `signoff run`, bench tuning |
| startup_core_a | startup.t80_a_ns | at most 20 ns | 2.71 ns (slow_hot) | all four | extracted core | `signoff run`, bench startup |
| startup_core_b | startup.t80_b_ns | at most 20 ns | 2.70 ns (slow_hot) | all four | extracted core | `signoff run`, bench startup |
| startup_both | startup.t80_both_ns | at most 20 ns | 1.81 ns (slow_hot) | all four | extracted core | `signoff run`, bench startup |
| coupling_mode | startup.mode_phase_deg | at most 20 deg | 0.0022 deg (slow_hot) | all four | extracted core | `signoff run`, bench startup |
| margin_core_a | margin.ratio_a | at least 2 | 2.53 (slow_hot, sample 12) | slow_cold, slow_hot, 40 samples | extracted core | `signoff run`, bench margin |
| margin_core_b | margin.ratio_b | at least 2 | 2.53 (slow_hot, sample 12) | slow_cold, slow_hot, 40 samples | extracted core | `signoff run`, bench margin |
| margin_both | margin.ratio_both | at least 2 | 4.87 (slow_hot, sample 12) | slow_cold, slow_hot, 40 samples | extracted core | `signoff run`, bench margin |
| core_margin | core_margin.ratio | at least 2 | 2.57 (slow_hot), 3.30 at slow_cold | slow_cold, slow_hot | extracted core | `signoff run signoff/vco_core.toml` |
| phase_noise | phasenoise.pn_1mhz_dbc | at most -92 dBc/Hz | -94.49 dBc/Hz (fast_hot, code 0): Leeson's term -95.67, the control line's -102.03 and the tail line's -106.65 added in power, in the code whose Leeson term is worse, an estimate from .noise | all four | extracted core | `signoff run`, bench phasenoise |
| selftest_bits | selftest.bits_wrong | 0 | 0 | all four | extracted core | `signoff run`, bench selftest |
| detector_settling | detector.settle_ns | at most 15 ns | 8.21 ns (slow_cold) | all four | schematic detector, comparator and bias | `signoff run`, bench detector |
| sequencer_bench | seq_bench.failures | 0 | 0 | once | RTL | `signoff run`, bench seq_bench |
| sequencer_reset | seq_bench.unknown_outputs | 0 | 0 | once | RTL | `signoff run`, bench seq_bench |
| fundamental_rejection_mismatch | leakage.h1_rej_db | at least 20 dB | 48.1 dB (slow_cold, sample 34) | slow_cold, slow_hot, 40 samples | model fed by the extracted cores | `signoff run`, bench leakage |
| model_frequency | model.freq_err_pct | at most 0.3 % | 0.145 % (slow_hot) | all four | model against extracted core | `signoff run`, bench model |
| kvco_flatness (stretch) | model.kvco_spread_pct | at most 30 % | 19.0 % (slow_hot) | all four | model | `signoff run`, bench model |
| phase_noise_stretch (stretch) | model.pn_1mhz_dbc | at most -96 dBc/Hz | -94.1 dBc/Hz (fast_hot) with the control and tail lines, missed at tt, slow_hot and fast_hot, gates nothing | all four | model | `signoff run`, bench model |
| sequencer_setup | seq_flow.setup_slack_ns | at least 0 ns | 2.64 ns (slow, 5 % derate) | once | routed sequencer | `signoff run`, bench seq_flow |
| sequencer_hold | seq_flow.hold_slack_ns | at least 0 ns | 0.109 ns (fast, 5 % derate) | once | routed sequencer | `signoff run`, bench seq_flow |
| sequencer_routing | seq_flow.route_violations | 0 | 0 | once | routed sequencer | `signoff run`, bench seq_flow |

Both configurations end in SIGNOFF PASS. The CI run that made this table
(`.ci/run` on a clean clone of commit 235145c) took 160 CPU minutes of all
its processes and 23 minutes on 8 cores, every bench within its line of the
CPU table. The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the
pins, the operating conditions and every figure at each corner with its
source, and its plots.

The drawn core has no DRC error in the kit's deck, matches its schematic in
LVS, and covers 10346 um2, of which the two 4.7 Mohm gate feed lines below
the core take about a third. The chosen band codes are 2 at tt, slow_cold
and fast_hot and 3 at slow_hot, each covering the band with at least
154 MHz to spare at either end. Tuning at the five crossings of `make
crossed` on this core (`signoff sim targets/crossed.toml tuning`) chose
codes 1 to 4; the record of the whole target (doc/crossed_corners.rst) is
of an earlier core. The varactors' gates are fed from a filtered VB_VAR
through a line of twenty rhigh sections in each core, so the noise on their
control voltage stays at 5.2 to 7.7 nV/sqrt(Hz) at 1 MHz, and their oxide
sees at most 1.44 V. The two tail devices' gates sit on one tail line, fed
through 1 Mohm of rhigh in ten sections into 19.8 pF, and the enables steer
each tail current between its pair and a dummy load, so the line carries
0.87 to 1.52 nV/sqrt(Hz) at 1 MHz on the mean of the tail gates and its term
is -106.7 dBc/Hz at worst. The model of the VCO (model/bitchirp.va) takes its
parameters at each corner from block runs of one extracted core, the
transformer, the pair and tail leaves, both cores on the bias block and a
pair of settled runs of the output path, and one fixed capacitance from the
whole circuit at 0.55 V. Its phase-noise estimate (-95.3 dBc/Hz at tt) sits
beside the transistors' (-95.9 dBc/Hz) in the datasheet, both with the
control and tail lines' terms. `make pin-pushing` gives the pushing from VDD
and IREF at 1 MHz and the pin noise that the phase-noise row allows
(doc/pin_pushing.rst). Six faults are planted in copies of the project and
each is caught: core B's tail switch on EN_A (startup_core_b_typical), core
A's B0 on VTUNE and core B's varactor bias on VTUNE
(model_frequency_slow_cold), a detector bleed device four times too long
(detector_settling_typical), a strobe one cycle early in the sequencer
(sequencer_bench), and in vco_core's configuration a pair gate drawn to its
own drain (LVS). Figures that miss a target of the
architecture are listed with their reasons in `signoff/pending`.

## Set-up

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its
XSPICE code models and d_cosim, OpenVAF, xschem, KLayout, Magic, Netgen,
Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` (its ihp-sg13g2 platform) and Python 3 with pip, and `make
crossed` also needs GNU time. Sign-off is the `signoff` command, which the project needs and does not
contain: it runs the benches at every corner and judges each figure against
the locked limits. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole circuit in normal mode at the typical corner. It
prints the main bench's figures and writes the output spectrum to
`build/main_spectrum.png`:

    make main

Run the tests, which CI runs through `.ci/run`. This installs the Python
packages, builds the netlists, the sequencer and the drawn core with its
extraction, runs pytest, runs `signoff run` on each configuration in
`signoff/`, and prints the pending list. `.ci/run` then prints the CPU
minutes of every process that it started, the faults included, and each
bench's simulator CPU minutes beside its line of the CPU table. The budget
lines are those of the CPU table in the architecture (section
Verification), kept in `benches/cpu_report.py`: 200 CPU minutes in all and
30 minutes of wall time on 8 cores. A bench over its line is marked `over`
there and listed in `signoff/pending`:

    make check

Longer runs are make targets outside CI, and their results are recorded in
doc/: the peak detector and comparator over 40 mismatch samples at slow_hot,
each block's shortest bench at the five crossed corners, a 20 us chirp
through the model, the leakage model against longer transients of its
widest samples, the macro at slow_hot with the transformer's even-mode Q
lowered to 15, the pushing from the VDD and IREF pins at 1 MHz with the pin
noise that the phase-noise row allows, and the datasheet's plots:

    make detector-mismatch
    make crossed
    make chirp
    make leakage-check
    make even-mode-q
    make pin-pushing
    make datasheet-plots spectrum-png layout-png flow-png

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols: vco_core (with pair, tail, varactor, bank), buffer, bias, peakdet, comparator |
| spice/ | transformer, traps, buffer coil, the sequencer's ngspice wrapper and the top cells bitchirp_analog and bitchirp |
| layout/ | the drawn core's KLayout script, its picture, and the finger merge of its extracted netlist |
| rtl/ | selftest_seq.sv |
| model/ | the VCO's Verilog-A model and its build and chirp rules |
| flow/ | the sequencer's stock OpenROAD flow script, its constraints and its picture |
| benches/ | command benches (main, tuning, startup, margin, phasenoise, selftest, detector, model, leakage, seq_bench, seq_flow, core_margin, and the detector-mismatch, crossed-corner, chirp, leakage-check, even-mode-Q and pin-pushing targets), the band search and the datasheet's plots |
| measure/ | waveform measurements used by the benches |
| tb/seq/ | the sequencer's Verilator bench and Icarus reset test |
| signoff/ | the configurations of the macro and the drawn core, the locked limits' copies and the pending list |
| targets/ | configurations of the make targets outside CI |
| doc/ | datasheet, design review table, design notes and the targets' records |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
