Detector and comparator over mismatch
=====================================

The self-test reads tank node TPA of core A through the peak detector and a
latched StrongARM comparator. The detector's follower charges a 96 fF hold
capacitor to the peak of TPA less one gate-source drop, and its 5 uA bleed
lets OUT fall again. A matched replica with no RF gives REF. At each STROBE
the comparator decides whether OUT - REF exceeds the threshold
VTH - VDD/2 = 75 mV. Mismatch moves the detector's idle OUT - REF (follower
against replica) and the comparator's own trip point, so we judge each
decision against the trip point of the sample that makes it.

This run checks those decisions over 40 mismatch samples at slow_hot (ss MOS,
res, cap and hbt wcs, 1.08 V, 105 C). Every figure comes from the schematic
netlists.

How the run works
-----------------

The run has two steps, both through ``signoff sim`` on the configuration
``targets/detector_mismatch.toml``.

First, the analog macro (bitchirp_analog) runs the self-test sequence twice
with nominal devices, band code 7 (the self-test's own code, where the tank
swing is smallest) and VTUNE at 0.55 V. One run is healthy. In the other,
core B's tail gate is pulled to VSS through 1 ohm. EN_A and EN_B step as the
sequencer steps them, 40 ns per state. TPA's fundamental is read by a single
DFT bin over the 2 ns before each strobe.

Second, each mismatch sample simulates the transistor-level bias block (which
gives VB_DET), the detector with its three dummies, and the comparator. The
tank node is a sine at the amplitude from the first step, fed through 50 ohm
and loaded with the macro's 15 fF wire capacitance and the detector. Each
state's amplitude holds for its whole 40 ns state, and STROBE rises 35 ns into
each state from a kit buffer, as in the sequencer. The three states run in
one transient, so the detector has to fall from state A to state B in the
dead-core run. EN_RF rises with the first state, as the sequencer raises it.

The comparator's trip point is found in the same ngspice session as both
sequences, so all three see the same mismatch draw. The detector's input is
held at a DC level above VDD, which moves OUT - REF by about 0.77 times that
level, and the first strobe decides. The search starts from two levels aimed
at 25 and 125 mV of OUT - REF (6 to 44 mV and 116 to 152 mV over these
samples), which must decide 0 and 1. It then bisects nine times, which leaves
a bracket of at most 0.21 mV. The trip point is the middle of that bracket.
It is VTH plus the sample's input-referred offset, including the offset of
the comparator's VDD/2 divider.

OUT - REF at a strobe is its mean over the four tank periods before STROBE
rises. The same measure serves the sequences and the trip search. A state
should read 1 when its tank reaches half of the healthy tank in that state, as
in the self-test bench. The margin is OUT - REF less the trip point where the
state should read 1, and the trip point less OUT - REF where it should read 0,
so a negative margin lies on the wrong side. A decision is wrong when Q,
read 0.1 ns before STROBE falls, differs from the bit that the state should
give.

The samples are drawn exactly as signoff draws them for a row with samples.
The header loads the kit's mismatch sections (mos_ss_mismatch,
res_wcs_mismatch, cap_wcs_mismatch) and sets ``.option seed`` to the sample
number, 1 to 40. A second run gives the same samples.

Results
-------

Made by ``make detector-mismatch`` at corner slow_hot, 40 samples, from the
schematic. The tank amplitudes come from the nominal macro in the same run.
The tank ran at 12.13 GHz with core A alone, and that frequency drives every
state.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 18 12 14

   * - Case
     - Tank at TPA (V)
     - Bit
     - Worst margin (mV)
     - Sample
     - Wrong decisions
   * - healthy, core A
     - 0.409
     - 1
     - 143.9
     - 30
     - 0 of 40
   * - healthy, core B
     - 0.401
     - 1
     - 137.9
     - 30
     - 0 of 40
   * - healthy, both
     - 0.694
     - 1
     - 327.7
     - 16
     - 0 of 40
   * - core B dead, core A
     - 0.409
     - 1
     - 143.9
     - 30
     - 0 of 40
   * - core B dead, core B
     - 0.00003
     - 0
     - 51.8
     - 1
     - 0 of 40
   * - core B dead, both
     - 0.00003
     - 0
     - 51.8
     - 1
     - 0 of 40

Every decision was right. The comparator's offset ranged from -15.9 to
+10.4 mV (sigma 5.6 mV), and the detector's idle OUT - REF with a silent tank
from -21.1 to +16.2 mV (sigma 7.5 mV). The tightest case is a silent tank,
where both offsets eat into the 75 mV threshold. The run took 58 minutes on
two cores.

With core B dead, the last state reads 0 and not 1. Core B's tail switch joins
the short on its gate to the shared tail line, so core A stops as well (see
the design notes, section "A dead core B also stops core A in the last
state"). The macro shows this in its tank amplitude, and the expected bit
follows the tank.

Limits of the run
-----------------

The stimulus is a pure sine at TPA's fundamental. TPA also carries harmonics,
and the detector follows the peak. In the nominal macro the detector read
212, 245 and 431 mV in the healthy states, against 221 to 256, 215 to 251 and
406 to 429 mV over the samples here. The macro reads lower in state A, where
its core starts from rest after the enable, and higher in states B and both.

The amplitude steps at the start of each state, so the cores' own start-up
(up to 20 ns by the start-up rows) does not delay the detector here. The
self-test bench covers the start-up with the whole circuit, nominal, at every
corner.

Both cores together run at 11.70 GHz, not 12.13 GHz. The detector hardly
depends on that. The dummy detectors' inputs sit at VDD, so only their DC
load on VB_DET is modelled.

Only slow_hot was run. The other corners and an extracted layout were not.
