bitchirp datasheet
==================

bitchirp is a 24 GHz voltage-controlled oscillator macro for FMCW radar on
IHP SG13G2. Two cross-coupled NMOS cores oscillate near 12 GHz on the two
windings of one transformer, locked in phase by its coupling, and the second
harmonic is taken at the windings' centre taps, so the macro needs no
frequency doubler. A cascode buffer sums the two taps and drives a 50 ohm
next stage at 23.9 to 24.35 GHz. A three-bit band code sets a switched
capacitor bank in each core and VTUNE tunes continuously within the band. A
self-test sequencer runs core A alone, core B alone and both cores, and reads
a peak detector through a latched comparator, so a dead core cannot hide
behind its twin.

.. code-block:: text

             VDD                      VDD
              |                        |
           trap A                   trap B        feed resonant near 24.1 GHz
              | CTA                    | CTB
    TPA -[ coil A ]- TNA     TPB -[ coil B ]- TNB     k = 0.5
      |                |       |                |
      +--- vco_core A -+       +--- vco_core B -+     pair, tail, varactors, bank
    bias: IREF -> always-on reference -> TAILG (filtered line, both tails),
          VB_VAR, VB_BUF, VB_DET (EN_RF)
    EN_A, EN_B -> each core's tail switches
    CTA + CTB -> buffer -> RFOUT (AC coupled) -> 50 ohm
    TPA -> peak detector -> comparator (VTH, STROBE) -> selftest_seq -> SO

What is drawn
-------------

The two cores are one drawn cell, vco_core (10346 um2, common-centroid pair,
varactor halves and bank mirrored about the tank axis, the varactors'
4.7 Mohm gate feed line in twenty sections below them, and the tail device with
its series and steering switches in 16 units mirrored about the axis beside
the tail capacitor), and every figure marked "extracted" below simulates its
extracted netlist, capacitance only, with each device's parallel fingers
merged into one instance of ng fingers as the layout target writes it
(layout/merge_fingers.py). The figures need that netlist. The kit's MOS
model divides its outer fringe capacitance by ng, so a netlist with one
instance per finger, as Magic writes it, carries more gate capacitance and
simulates well below the band. The transformer, the two centre-tap traps and
the buffer's load coil are lumped SPICE models (Q 15, Q 10 and Q 10),
because the kit has no inductor. The transformer's Q 15 is each winding's
own. In the even mode, where the macro runs, a winding sees L(1 + k) with
the same series loss, so the effective Q there is 22.5. `make even-mode-q`
runs the macro at slow_hot with the loss raised to an even-mode Q of 15
(doc/even_mode_q.rst). The buffer, bias, detector and comparator are
schematics with estimated wire loads. The sequencer has been through the
stock OpenROAD flow for the kit (137 cells, 104 um square), but the macro's
own top level is not drawn. A chip team that places the macro must draw the
transformer, traps, coil and top-level wiring and re-extract, merging each
device's fingers in the same way, and the figures will move with that
layout.

.. image:: vco_core_layout.png
   :width: 45%

.. image:: seq_flow_routed.png
   :width: 40%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, every block
   * - IREF
     - analog in
     - 50 uA reference current into the pin from a source to VDD (the pin is
       an NMOS diode). The always-on reference mirrors it, and every bias
       branch of the macro is a mirror of it.
   * - VTUNE
     - analog in
     - tuning voltage, 0.15 to 0.95 V. It drives the varactors' sources and
       drains, which are capacitive.
   * - BAND[2:0]
     - CMOS in
     - band code, 0 (least bank capacitance, highest frequency) to 7
   * - EN
     - CMOS in
     - enables both cores and the buffer in normal operation, from the third
       rising CLK edge after it changes or after RST_N is released
   * - CLK
     - CMOS in
     - 200 MHz sequencer clock
   * - RST_N
     - CMOS in
     - asynchronous reset of the sequencer, active low, released through a
       synchroniser
   * - TEST
     - CMOS in
     - a rising edge starts the self-test sequence at the third rising CLK
       edge after it
   * - VTH
     - analog in
     - comparator threshold, VDD/2 plus the decision threshold of OUT - REF
       (75 mV in every bench)
   * - RFOUT
     - RF out
     - 24 GHz output, AC coupled through 1.0 pF, for a 50 ohm next stage
   * - SO, SO_VALID
     - CMOS out
     - the three pass bits after a self-test, core A first, with SO_VALID
       high for those three clock cycles
   * - DONE
     - CMOS out
     - high after a self-test until TEST is lowered

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current IREF
     -
     - 50
     -
     - uA
   * - VTUNE
     - 0.15
     -
     - 0.95
     - V
   * - CLK
     -
     - 200
     -
     - MHz
   * - RFOUT load
     -
     - 50
     -
     - ohm

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss with the passives at
wcs, 1.08 V, -40 C), slow_hot (the same at 105 C) and fast_hot (ff with the
passives at bcs, 1.32 V, 105 C). Five crossings of these ranges are covered
outside CI by `make crossed` (doc/crossed_corners.rst).

Choosing the band
-----------------

The band code is the only trim. It must be chosen on each die from settled
frequencies, because the bank's centre moves by about 3 % over process,
supply and temperature. The benches use one product function for this: with
VTUNE at 0.15, 0.55 and 0.95 V, among the codes whose output is at most
23.9 GHz at 0.15 V and at least 24.35 GHz at 0.95 V, the code nearest
24.125 GHz at 0.55 V is chosen. The chosen codes are listed in the table
below.

Electrical characteristics
--------------------------

Every figure below comes from `signoff run signoff/bitchirp.toml` as `make
check` runs it, in `.ci/run` on a clean clone of commit 235145c (the bench is
named in the last column), on the whole circuit with the extracted cores
unless the source says otherwise. Min and max are
over the four corners, and over the 40 fixed-seed mismatch samples where
the row has them. Typ is tt. A dash means the bench does not run there.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 14 17

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Bench
   * - Band code chosen (tt, slow_cold, slow_hot, fast_hot)
     - 2
     - 2
     - 3
     -
     - extracted
     - tuning (2, 2, 3, 2)
   * - Output frequency, VTUNE 0.55 V, chosen code
     - 24.070
     - 24.070
     - 24.116
     - GHz
     - extracted
     - main
   * - Output frequency, VTUNE 0.15 V
     - 23.545
     - 23.557
     - 23.608
     - GHz
     - extracted
     - tuning
   * - Output frequency, VTUNE 0.95 V
     - 24.504
     - 24.529
     - 24.579
     - GHz
     - extracted
     - tuning
   * - K_VCO, mean over 0.15 to 0.95 V
     - 1.199
     - 1.215
     - 1.248
     - GHz/V
     - extracted
     - tuning
   * - Output power into 50 ohm (2f)
     - -14.0
     - -8.3
     - -8.3
     - dBm
     - extracted
     - main
   * - Second harmonic over fundamental at the load
     - 80.2
     - 82.8
     - 83.4
     - dB
     - extracted
     - main
   * - The same, worst of 40 mismatch samples (slow corners)
     - 48.1
     - \-
     - 80.0
     - dB
     - model fed by extracted cores
     - leakage
   * - Supply power, both cores on
     - 10.9
     - 14.4
     - 18.0
     - mW
     - extracted
     - main
   * - Start-up to 80 %, core A alone
     - 2.21
     - 2.29
     - 2.71
     - ns
     - extracted
     - startup
   * - Start-up to 80 %, core B alone
     - 2.21
     - 2.29
     - 2.70
     - ns
     - extracted
     - startup
   * - Start-up to 80 %, both cores
     - 1.27
     - 1.38
     - 1.81
     - ns
     - extracted
     - startup
   * - Phase error of core B from the even mode
     -
     - 0.0009
     - 0.0022
     - deg
     - extracted
     - startup
   * - Start-up margin, core A alone (slow corners, 40 samples)
     - 2.53
     - \-
     -
     -
     - extracted
     - margin
   * - Start-up margin, core B alone (slow corners, 40 samples)
     - 2.53
     - \-
     -
     -
     - extracted
     - margin
   * - Start-up margin, both cores (slow corners, 40 samples)
     - 4.87
     - \-
     -
     -
     - extracted
     - margin
   * - Phase noise at 1 MHz from the carrier, estimate
     - -96.4
     - -95.9
     - -94.5
     - dBc/Hz
     - extracted, .noise, Leeson, control and tail lines
     - phasenoise (code with the worse Leeson term)
   * - Control-line term of the phase noise at 1 MHz (reported code)
     - -106.7
     - -104.4
     - -102.0
     - dBc/Hz
     - extracted, .noise
     - phasenoise
   * - Varactor control noise at 1 MHz, one core's gates against VS
     - 5.2
     - 6.2
     - 7.7
     - nV/sqrt(Hz)
     - extracted, .noise
     - phasenoise
   * - Tail-line term of the phase noise at 1 MHz (reported code)
     - -109.9
     - -108.3
     - -106.7
     - dBc/Hz
     - extracted, .noise
     - phasenoise
   * - Tail-line noise at 1 MHz, mean of the two tail gates
     - 0.87
     - 1.12
     - 1.52
     - nV/sqrt(Hz)
     - extracted, .noise and tail leaf
     - phasenoise
   * - K_tail at VTUNE 0.55 V, reported code
     - -5.20
     - -4.87
     - -3.54
     - GHz/V
     - extracted
     - phasenoise
   * - K_VCO at VTUNE 0.55 V, code 0 and code 7
     - 1.18
     - 1.37, 1.18
     - 1.45
     - GHz/V
     - extracted
     - phasenoise
   * - Phase noise at 1 MHz, the model's estimate
     - -96.2
     - -95.3
     - -94.1
     - dBc/Hz
     - model from block runs
     - model
   * - Self-test bits wrong (healthy and dead core B)
     -
     - 0
     - 0
     -
     - extracted
     - selftest
   * - Largest voltage across a varactor's oxide, VTUNE 0.15 to 0.95 V
     - 1.24
     - 1.38
     - 1.44
     - V
     - extracted
     - tuning
   * - Peak detector settling to 10 %, slower of rise and fall
     - 5.2
     - 6.2
     - 8.2
     - ns
     - schematic
     - detector
   * - Largest voltage across any core device
     - 1.47
     - 1.61
     - 1.62
     - V
     - extracted
     - main
   * - Sequencer setup slack, slow corner, 5 % derate
     - 2.64
     -
     -
     - ns
     - routed sequencer
     - seq_flow
   * - Sequencer hold slack, fast corner, 5 % derate
     - 0.109
     -
     -
     - ns
     - routed sequencer
     - seq_flow
   * - Routing and antenna violations of the sequencer
     -
     - 0
     -
     -
     - routed sequencer
     - seq_flow

Every row of the specification is met at every corner where it applies. The
start-up margin is the small-signal negative conductance over the tank loss,
at the worst band code and VTUNE, and the specification asks for at least 2.
At slow_cold the margins are 3.21 (core alone) and 6.16 (both). The
sequencer's own bench and its reset test report no failure and no unknown
output.

Self-test
---------

A rising TEST runs three states of eight 200 MHz cycles each: core A alone,
core B alone, then both. EN_RF is held high for the whole test whatever EN
is. STROBE rises 35 ns into each state, the comparator decides whether the
detector's OUT exceeds its replica REF by the threshold, and the result is
captured at the state's end. The three bits then leave on SO, core A's
first, and DONE rises. A healthy die shifts out 1 1 1. The bench also runs a
die whose core B is dead (its enable held at VSS by the bench, so its tail
switch never closes), which shifts out 1 0 1: core A runs alone in the third
state at about 60 % of the two cores' amplitude. The die is flagged by its
second bit.

.. image:: selftest.png
   :width: 95%

Stability and start-up
----------------------

The macro holds no feedback amplifier and no self-biased block. Every bias
branch is a mirror of IREF, and the reference branch stays on whenever VDD is
up, so no loop-stability run or bias start-up run applies. The oscillator's
own start-up, from seeded tank noise sized from .noise, is the start-up
bench's: each state reaches 80 % of its final amplitude within the times in
the table.

.. image:: startup.png
   :width: 80%

Power-up and the enables
------------------------

The two tail devices' gates sit on one tail line at all times. The bias
block feeds it from the line diode through ten rhigh sections, drawn as
1 Mohm, into 19.8 pF of MIM beside the gates' own 9 pF. In the kit's
resistor model the sections come to 1.19 Mohm at tt, so the line's time
constant there is about 34 us. Rhigh is highest at slow_cold, where the
worst-case sheet resistance and the temperature coefficient at -40 C make
the line 1.74 Mohm and the MIM is 21.8 pF, so the time constant is about
54 us. VB_VAR and VB_BUF are filtered as well, each with a time constant
near 5 us at tt (13 us for the varactors' gate feeds) and at most 1.6 times
as long at slow_cold. After power-up, allow 400 us at every corner,
about seven time constants of the tail line at slow_cold, before the
frequency or the output power is relied on. These time constants are worked
out from the kit's resistor and capacitor models, and the wait was not
simulated, because every bench starts from the operating point.

EN_A and EN_B do not touch the line. Each steers its core's tail current
between the pair and a diode-connected dummy load from VDD, so the tail
device stays in saturation in both states and its gate charge does not
change at an enable. The line moves by at most a few millivolts at an
enable (the startup bench prints the largest move, tail_line_step_mv), and
the tail current is within 1 % of its final value 5 ns after the edge. The
tails draw their current whenever VDD is up, so the supply current does not
fall when the cores are disabled. Standby of the macro is by its supply.

Output and phase noise
----------------------

.. image:: main_spectrum.png
   :width: 80%

ngspice has no periodic noise analysis and its devices are silent in a
transient, so phase noise is an estimate with three terms that add in power.
Leeson's term uses the tank's loss, Q and amplitude, the noise factor from
.noise near f0 and the pair's flicker corner from a noise run of the pair
leaf. The flicker corner (11 to 13 MHz) lies above the 1 MHz offset and
sets most of that term. The other two terms count low-frequency noise on a
bias node that moves the frequency, each as 20 log10(K v / (sqrt(2) fm)).
For the varactors' control voltage, v_ctrl is the .noise density of core
A's mean gate against its VS node in the running macro, with the bench's
1 kohm VTUNE source, and K_VCO comes from settled frequencies at 0.45 and
0.65 V. For the tail line, v_tail is the .noise density of the line at the
tail gates with the tail leaf's own gate noise added from a block run of
the leaf (halved in power, because the two cores' devices are independent),
and K_tail comes from settled frequencies with ±20 uA of bench current into
the line diode's node. Leeson's and the control terms are computed in band
codes 0 and 7, and the tail term in the code whose Leeson term is worse,
which is the one reported: code 0 at tt and fast_hot, code 7 at the slow
corners, where its loaded Q falls to about 15. The bench fails if the other
code's two terms alone would exceed that total. The buffer's bias VB_BUF
also pushes (up to −0.40 GHz/V), but behind its own filter its term is
−121 to −129 dBc/Hz at that gain and is left out. The detector's bias
(−0.013 GHz/V) and EN_RF's level (−0.002 GHz/V) are smaller still. The plot shows the terms
and their total at tt (`signoff run signoff/bitchirp.toml` as `make check`
runs it, bench phasenoise).

The varactors' gates are AC-coupled to the tank and biased from VB_VAR,
which sits 0.26 V above a threshold replica and is filtered by 1 Mohm and
5.4 pF. In each core VB_VAR reaches the midpoint of two 65 kohm resistors
between the gates through a 4.7 Mohm line, so the resistors' own noise stays
differential and only the line's noise current reaches the gates' common
mode.

.. image:: phase_noise.png
   :width: 80%

Supply and reference noise
--------------------------

The benches feed VDD and IREF from ideal sources, so the phase-noise figures
hold no noise from either pin. At 1 MHz the tail line and VB_VAR sit behind
their filters, but the varactors' gates are AC-coupled to the tanks, whose
common mode is VDD, so the supply reaches the control voltage at about
0.92 V/V. The table gives the gains at 1 MHz and the largest pin noise that
keeps the total at -94 dBc/Hz, 2 dB inside the phase_noise row, from `make
pin-pushing` (doc/pin_pushing.rst, band code 3, extracted core). The supply
must come from a regulator quieter than this, and IREF from a source whose
noise at 1 MHz is below the last row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Supply pushing at 1 MHz (GHz/V)
     - 1.11
     - 1.38
     - 1.40
     - 1.06
   * - IREF pushing at 1 MHz (MHz per unit of fractional change)
     - 2.8
     - 2.0
     - 2.4
     - 5.2
   * - Largest supply noise at 1 MHz (nV/sqrt(Hz))
     - 15.1
     - 13.4
     - 6.9
     - 8.7
   * - Largest IREF noise at 1 MHz, at 50 uA (pA/sqrt(Hz))
     - 296
     - 453
     - 206
     - 89

Tuning and the model
--------------------

A Verilog-A model of the VCO (model/bitchirp.va, built with OpenVAF by
`make`) gives the output frequency and its integrated phase from VTUNE and the
band code, with no carrier, so a chirp of many microseconds runs in well
under a second. Its tank equation is filled at each corner from block runs of
one extracted core, the transformer and the pair leaf, with one fixed
capacitance and the tank amplitude taken from the whole circuit at 0.55 V.
The model bench writes the parameters to model_parameters.txt in its run
folder. It also gives the output's fundamental from the cores' imbalances,
which the leakage bench uses over 40 mismatch samples.

.. image:: tuning.png
   :width: 90%

The model is compared at each corner with a whole-circuit sweep of the
chosen code at nine points from 0.15 to 0.95 V, which it was not fitted to
(0.55 V sets only the fixed capacitance).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest frequency error (%)
     - at VTUNE (V)
     - K_VCO spread over the band (%)
     - Phase noise, model (dBc/Hz)
     - Phase noise, transistors (dBc/Hz)
   * - tt
     - 0.103
     - 0.95
     - 10.5
     - -95.3
     - -95.9
   * - slow_cold
     - 0.107
     - 0.95
     - 7.2
     - -96.2
     - -96.4
   * - slow_hot
     - 0.145
     - 0.15
     - 19.0
     - -94.3
     - -94.5
   * - fast_hot
     - 0.091
     - 0.15
     - 12.4
     - -94.1
     - -94.5

The specification asks for at most 0.3 %. The K_VCO spread (at most 30 %) and
the model's phase noise (-96 dBc/Hz) are stretch rows that gate nothing, and
the phase-noise stretch row is missed at tt, slow_hot and fast_hot. Both
estimates carry the control and tail lines' terms. The model takes v_ctrl
from a block run of both extracted cores on the bias block with the bench's
VTUNE source (6.2 nV/sqrt(Hz) at tt, as the macro reads) and K_VCO from the
derivative of its own frequency equation. It takes v_tail from the same
block run and a run of the tail leaf, and K_tail from its own pair of
settled runs of the output path (both cores, the transformer, the traps and
the buffer) with ±20 uA into the line. The model's noise factor comes from a block
noise run of one core across a noiseless probe and differs from the
transistor bench's, and the model reads one band code where the bench reads
the code with the worse Leeson term, so the two estimates agree within 0.5 dB rather
than exactly.

Through the model fitted at tt, a sawtooth of VTUNE from 0.15 to 0.95 V in
20 us in code 2 sweeps 933 MHz at 47.9 MHz/us, and its largest error from a
straight line is 36.9 MHz, 4.0 % of the sweep (`make chirp` on the parameters
of the CI run's model bench at tt, doc/chirp.rst).
The lower VB_VAR that keeps the varactors' oxide within 1.5 V puts the
sweep's ends further up the C-V curve's shoulders, so K_VCO varies by 10 %
over the band at tt, where it varied by 5 % before. The run takes 0.3 CPU
seconds.

With the leakage bench's decks rerun for 8 ns, the model reads 1.7 to 2.7 dB
less rejection than the transistors at the load for the three samples of
widest imbalance at each slow corner, so its figure is on the safe side
(`make leakage-check`, doc/leakage_check.rst).

.. image:: chirp.png
   :width: 75%

Known limits
------------

- No sg13_lv device should see more than 1.5 V from gate to source, gate to
  drain or drain to source. The pair reaches 1.58 V at tt and 1.54 V at
  slow_cold and fast_hot, and `make crossed` found 1.74 V at ss, -40 C and
  1.32 V on the previous core. The varactors' oxide stays within 1.41 V at
  the four corners but reaches 1.57 V at VTUNE 0.15 V at that crossing
  (tuning on targets/crossed.toml). The swing is voltage-limited, and less
  tail current would cost phase noise and start-up margin. This is on the
  pending list.
- The trap is 16 dB lower at 12 GHz than at 24 GHz, against the 20 dB that
  the architecture asks of it. The fundamental is still 59.6 dB below the
  second harmonic at the load.
- The phase-noise estimate meets -92 dBc/Hz with 2.7 dB to spare at slow_hot
  (code 7), 0.7 dB inside the -94 dBc/Hz that the architecture aims at, and
  the model's estimate misses the -96 dBc/Hz stretch row at three corners.
  The pair's flicker corner sets most of the 1 MHz figure.
- With the transformer's even-mode Q at 15 instead of 22.5, output power and
  a single core's start-up margin miss their rows at slow_hot
  (doc/even_mode_q.rst).
- The band codes and tuning at the five crossings were rerun on this core
  with the tuning bench (codes 1 to 5, each covering the band), but the rest
  of doc/crossed_corners.rst and doc/detector_mismatch.rst come from the
  previous core and detector and were not rerun.
- The transformer, traps and buffer coil are lumped models. Their layout and
  the macro's top level are not drawn, and every figure will move once they
  are.
