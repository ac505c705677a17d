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
  TPA -[ coil A ]- TNA     TPB -[ coil B ]- TNB     0.85 nH each, k 0.5, Q 15
    |                |       |                |
    +--- vco_core A -+       +--- vco_core B -+     pair, tail, varactors, 3-bit bank
             |                        |
  bias: IREF -> always-on reference -> tail line -> TAILG_A, TAILG_B (EN_A, EN_B)
        VB_VAR (threshold tracking), VB_BUF (EN_RF), VB_DET
  CTA + CTB -> buffer (two CS, one cascode, 24 GHz coil) -> RFOUT -> 50 ohm
  TPA -> peakdet -> comparator (VTH, STROBE) -> COMP
  selftest_seq (200 MHz): CLK RST_N TEST EN COMP -> EN_A EN_B EN_RF STROBE SO SO_VALID DONE
```

## Results

RESULTS_TABLE

## Set-up

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its
XSPICE code models and d_cosim, xschem, Icarus Verilog, Verilator and Python 3
with pip. Sign-off is the `signoff` command, which the project needs and does
not contain: it runs the benches at every corner and judges each figure
against the locked limits. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, the whole circuit in normal mode at the typical corner. It
prints the main bench's figures and writes the output spectrum to
`build/main_spectrum.png`:

    make main

Run the tests, which CI runs through `.ci/run`. This installs the Python
packages, builds the netlists and the sequencer, runs pytest, runs
`signoff run` on each configuration in `signoff/`, and prints the pending list
and each bench's simulator CPU time:

    make check

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells and their symbols: vco_core (with pair, tail, varactor, bank), buffer, bias, peakdet, comparator |
| spice/ | transformer, traps, buffer coil, the sequencer's ngspice wrapper and the top cells bitchirp_analog and bitchirp |
| rtl/ | selftest_seq.sv |
| benches/ | command benches (main, tuning, startup, margin, phasenoise, selftest, seq_bench) and the band search |
| measure/ | waveform measurements used by the benches |
| tb/seq/ | the sequencer's Verilator bench and Icarus reset test |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
