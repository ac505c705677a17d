Design notes
============

Each entry is a failure met while designing the first cut, with its cause and
the fix. Figures are from the schematic at the typical corner unless a corner
is named.

First oscillation at 15.2 GHz
-----------------------------

With the 0.5 nH coil of bitchirp architecture (section Blocks and ports) the tank oscillated at 15.2 GHz. The pair and
varactor capacitance at the operating point was about 145 fF differential, not
the 230 fF of the budget. We raised the coil to 0.85 nH differential (two
0.265 nH halves coupled by 0.6), which also raises the tank resistance, and
resized the bank and varactors around it.

Bank span of 11.6 %
-------------------

The first bank (13.5, 27 and 54 fF a side) moved the output by 11.6 % over the
seven steps, against 7.3 to 8.1 %. The MIMs and switches were scaled by 0.65,
which gives 7.7 % and a step of 260 to 290 MHz at the output.

Centre taps carried only 20 mV at 2f
------------------------------------

With the varactors' source and drain tied straight to VTUNE, each varactor
half was a capacitor from a tank node to AC ground, so the tank showed about
0.5 pF of common-mode capacitance at the taps and the 2f current had nowhere to
build a voltage. The varactor's source and drain now reach VTUNE through a
10 kohm resistor. The node is a virtual ground for the differential signal, but
it floats at 2f, so the varactors no longer load the common mode. The taps went
from about 20 mV to 50 mV, and to 80 mV once the feed was retuned.

Common-mode peak below 24 GHz
-----------------------------

Each change to the buffer's input moved the common-mode peak, which is set by
the feed inductance against everything seen at the tap. After the buffer's
coupling capacitors grew to 600 fF the peak sat at 22.5 GHz. The feed
inductance was set to 0.132 nH, and later to 0.122 nH (see below). The peak is
about 90 ohm, and 12 GHz is only 16 to 17 dB lower, against the 20 dB asked of the trap in bitchirp architecture (section Blocks
and ports). The output's
fundamental rejection (60 dB at the load) does not suffer from it, but the
figure stays below that number.

Buffer gain of 0.36
-------------------

The first buffer had 150 fF input coupling capacitors against a 200 fF gate,
so only half of the tap voltage reached the gate, and its drain resonated at
29 GHz. The coupling capacitors are now 600 fF and the drain MIM 600 fF, which
gives a gain of 0.75 from both taps in phase to the 50 ohm load.

Buffer output 15 ns late
------------------------

The buffer's gate bias resistors (10 kohm) with 0.8 pF of coupling and gate
capacitance took about 5 ns per time constant to follow VB_BUF when EN_RF rose,
so the output was still growing when the main bench measured it. They are now
2.7 kohm, which is still a thousand times the gate's impedance at 24 GHz.

Buffer still growing 13 ns after EN_RF
--------------------------------------

EN_RF first switched the buffer's mirror (VB_BUF) and its cascode gate. The
mirror line then had to recharge both 80 um gates through their bias
resistors, and the output at slow_hot was still 7 dB short 13 ns after the
enable, which read as -25 dBm. VB_BUF now stays on, and EN_RF turns the buffer
off at its cascode gate alone, through about 1 kohm, so the buffer settles in a
few ns. EN_RF in the bias block now powers the detectors' bleed and replica
currents instead.

Output power at slow_hot
------------------------

After that fix the output at slow_hot was -18.7 dBm, just under the row. The
taps carry about 30 % less 2f there than at tt, because the swing is smaller.
The buffer's current went from 2 to 2.5 mA a side and the feed inductance from
0.132 to 0.122 nH, which moves the common-mode peak to 23.4 to 24 GHz. The
output at slow_hot is now -17.6 dBm, which meets the row with little margin.

Margin of 2.14 at slow_hot
--------------------------

With 1.5 mA tails a core alone reached a ratio of only 2.14 at slow_hot, too
close to 2 for a mismatch run. The tail line diode was cut to 4.8 um, so the
tails carry 2 mA at the typical corner. The bank bleeders and the varactor bias
feeds were then moved from 5 to 10 kohm rppd to 65 kohm rhigh, because the
bleeders loaded the tank through the open bits' MIMs. The worst of 40 samples
is now above 2.4 at slow_hot.

Sequencer enables arrive 20 ns after EN
---------------------------------------

The main bench first measured a tank that had just started, because the reset
and input synchronisers take four clock cycles from EN to the tail switches.
With the reset held low from time zero, the co-simulated flops saw no reset
edge and started at zero by chance, which hid two of those cycles and made a
TEST raised with the reset never start a test. The benches now pulse the reset
low at 0.1 ns, release it with EN and TEST at 0.25 ns, and the main bench
measures from 31 to 34 ns.

xschem exit status 10
---------------------

xschem wrote the netlists but exited with status 10 whenever a schematic port's
direction differed from its symbol's pin. The Makefile stops on that status, so
every port in the schematics now matches its symbol.

ngspice lower-cases the compiled sequencer's path
-------------------------------------------------

d_cosim's file argument is lower-cased by ngspice, so a path with capitals never
opens, and ngspice then runs on with the sequencer's outputs at 0 V. The benches
link the compiled sequencer into their run folder under a lower-case name, and a
failure to open any file fails the bench.

Core devices see 1.55 V
-----------------------

With the larger coil and the 65 kohm feeds the tank resistance is near 2 kohm,
so the swing is limited by the supply, not by the tail current. The pair's
drain swings about 1.55 V against its source and the other drain at tt (1.51 V
at slow_cold, 1.47 V at fast_hot), above
the 1.5 V that bitchirp architecture sets for any two terminals of an sg13_lv
device. Lowering the tail current would bring the swing down, but the phase
noise has only 3 dB of margin at slow_hot and the start-up margin 0.5. The item
stays on the pending list.

A dead core B also stops core A in the last state
-------------------------------------------------

The self-test bench kills core B by pulling its tail gate to VSS through 1 ohm.
When both cores are enabled, core B's tail switch joins that short to the
shared tail line, so core A loses its bias too and the last state reads 0. The
expected bits follow the tank, so the bench scores this correctly, but note
that a gate short in one core's tail stops both cores in the last state.

Comparator hysteresis of 7 mV
-----------------------------

With the StrongARM outputs driving the SR latch's NAND gates directly, the
comparator unit bench showed about 7 mV of hysteresis, because a NAND input
loads its latch node differently in its two states. Two inverters now sit
between each latch node and the SR latch, so both sides see the same load.

Detector fall slower than 10 ns for a large swing
-------------------------------------------------

The detector's 5 uA bleed discharges its 96 fF hold capacitor at about
35 mV/ns. With 0.6 V peak at its input, the unit bench gives a fall to 10 %
of 12.0 ns at slow_cold and 10.4 ns at slow_hot, inside the 15 ns limit but
over the 10 ns target. A larger bleed would cost step size at fast_hot, where
the step is already only 152 mV for 0.3 V peak. Left as it is.

Tail current read high after 12 ns
----------------------------------

The first start-up runs lasted 12 ns. The tail line recovers from the charge
that it shares with a tail gate with a time constant of 7 to 10 ns, so the core
current was still rising at the end, and the current 5 ns after enable read
about 1.5 points high against it. The runs now last 23 ns past the edge
(22.9 ns past the enable at the tail drivers), so that a core that never
starts also fails its row, and the bench fails
if the core current of the last two 2 ns windows differs by more than 0.5 %.

The self-test passed the 30 minute time-out
-------------------------------------------

Each self-test run took about 20 minutes of CPU at tt, and on a loaded machine
the two runs passed signoff's 30 minute limit. Three things held the step
small. The sampled start-up noise (trrandom every 5 ps) set a breakpoint every
5 ps, and ngspice cuts the step to a tenth after each one. The step was capped
at 1 ps throughout. And any XSPICE bridge in the circuit holds the step near
1.5 ps while a core oscillates: the analog macro alone runs at a median of
4.5 ps with trapezoidal integration and reltol 1e-3, and 1.8 ps with one
adc_bridge added that reads a constant. The last one we could not remove,
because the sequencer must run in the whole circuit.

The start-up noise is now a sum of seeded tones over 10.5 to 13.5 GHz with the
same density as before, which sets no breakpoints. The self-test leaves the
step to the error control, runs band code 7 (the smallest amplitude, so the
hardest case for the detector) instead of repeating the band search, and runs
its two sequences side by side. The bench went to 14.9 CPU minutes and 11.3
minutes wall at tt on a machine loaded by other runs (`signoff sim
signoff/bitchirp.toml selftest --corner tt`, schematic core).

Gear read the tank 60 MHz low
-----------------------------

A 5 ns run of the analog macro at tt, code 3, gave 23.733 GHz with
second-order gear at a 1 ps step. Trapezoidal integration at 0.5 ps and gear at
0.25 ps agree on 23.803 GHz, and trapezoidal integration at 1 ps gives 23.792
GHz. Every transient now uses trapezoidal integration with reltol 1e-3, which
is also about a quarter faster. Runs that read only an envelope (start-up,
self-test) take a larger step.

Frequency still moving 4 ns after start
---------------------------------------

The varactors' source and drain node VS reached VTUNE through 10 kohm, and with
the varactors' channel and junction capacitance that is a time constant near
2.6 ns. The oscillation shifts the node's mean, so the frequency fell by
another 26 MHz between 4 and 13 ns. With the resistor at 2 kohm the drift over
the same span is 7 MHz, and the band search reads a settled frequency 2.5 to
3.5 ns after its kick. The node still floats at 2f, because its own junction
capacitance is far below 2 kohm there.

Magic writes a transistor for every finger
------------------------------------------

The first extracted core held 192 MOS instances against the schematic's 16,
and the tuning bench took 932 CPU seconds at tt instead of 211. The layout
target now writes the core's netlist a second time with each device's parallel
fingers merged into one instance of ng fingers with the summed width, areas
and perimeters (layout/merge_fingers.py). signoff checks that this netlist
matches the schematic and holds Magic's capacitance, and every bench
simulates it. The tuning bench then took 262 CPU seconds. The figures need
this merged netlist, because the kit's MOS model divides its outer fringe
capacitance by ng, so a netlist with one instance per finger carries more
gate capacitance and simulates well below the band.

The extracted varactor tunes 30 % less
--------------------------------------

On the first extracted core the tuning range at tt fell from 1026 MHz to about
690 MHz, even though the tank's total capacitance had dropped a little. A
small-signal run of one core at 12 GHz showed why: the varactor's capacitance
swing from VTUNE 0.15 to 0.95 V was 2.9 fF against 4.2 fF on the schematic.
The extracted devices carry pre_layout=0, which in the kit's model shortens the
gate's charge length and overlap, and Magic's wiring extraction does not add
that capacitance back. The varactor halves went from 66 to 90 um and their
coupling capacitors from 600 to 860 fF, which brought the range back near
1 GHz.

Margin bench spent its time in gmin stepping
--------------------------------------------

Every operating point of the margin deck needed gmin stepping (about 500
iterations), and each AC run solved its operating point again after the
explicit op before it. The explicit op is gone and the deck skips the plain
Newton attempt (noopiter). The ratios agree to 1e-9, and a sample takes about a
third of the iterations.

Bank off-centre, and the tank re-centred on the extracted core
--------------------------------------------------------------

On the schematic the chosen codes were 0 at fast_hot, 2 at tt and 3 at both
slow corners, so codes 4 to 7 were never used, and the drawn wiring lowers
every frequency. The first extracted core (about 40 fF of wiring on each tank
node) put tt near 22.1 GHz at code 0. Redrawing the core brought the wiring to
about 25 fF a node, and the tank was then re-centred on the extracted netlist:
varactor halves of 90 um (see above), bank capacitors and switches 25 % larger
(10.9, 21.7 and 43.7 fF a side), so that one step is 200 to 340 MHz, and coil
halves of 0.258 nH instead of 0.265 nH. The tank-node wire loads at the top
now stand only for the wires from the cores to the transformer (5 fF).

With `signoff run signoff/bitchirp.toml` (extracted core) the chosen codes are
3 at tt and slow_cold, 4 at slow_hot and 2 at fast_hot, and every chosen code
covers 23.9 to 24.35 GHz with at least 143 MHz to spare at either end. At the
five crossings of `make crossed` the chosen codes run from 1 (ff with the
passives at wcs) to 6 (ss with the passives at bcs, 105 C), and each covers
the band (doc/crossed_corners.rst).

Output power at slow_hot
------------------------

The larger varactors and their coupling capacitors add common-mode capacitance
at the taps, and the common-mode peak fell to 21.6 to 22.1 GHz, which left
-18.6 dBm at slow_hot (`signoff sim signoff/bitchirp.toml main --corner
slow_hot`, extracted core). The feed inductance went from 0.122 to 0.090 nH,
which puts the peak at 23.2 to 24.0 GHz, but the taps still carried only
59 mV of 2f at slow_hot. The buffer's two common-source devices and its
cascode went from 80 to 120 um (3.75 mA a side, 30 times the bias diode), and
its drain capacitor from 20 to 19 um square to keep the load at 24.1 GHz.
The output is now -15.4 dBm at slow_hot and -8.5 dBm at tt on the extracted
core, and the supply 14.3 mW at tt.

Larger coupling capacitors shorted a varactor gate to VSS
---------------------------------------------------------

With the coupling capacitors at 24 um, still centred on the pair, their
Metal5 bottom plates (the varactor gates) reached the tail capacitor's VSS
bottom plate, and LVS found one gate and its rhigh feed on VSS. The layout
script now places the coupling capacitors first and puts the tail capacitor
above the higher of the ring and their top edge, with the clearance they had
at the old size. Once LVS passed, DRC found a 3 nm notch at the ring corners,
because the PCell sizes were written to four significant digits. They are now
written to 1 nm.


Model 2.5 % off with the core's small-signal capacitance
--------------------------------------------------------

The first model took the core's capacitance against VTUNE straight from the
AC runs of the extracted core. The small-signal C-V curve of the varactor has
its step between 0.35 and 0.6 V, while the tank swings each varactor gate by
about 0.75 V, so the model bent where the transistors tune almost in a
straight line: 2.5 % low at 0.15 V and 1 % low at 0.95 V at tt. The model now
averages the small-signal curve over one cycle of the swing, weighted by
cos^2 (the capacitance that the fundamental sees), with the swing taken as
half the tank amplitude times the gate's share of the tank voltage from the
same AC run. The error at tt fell to 0.09 % (`signoff sim
signoff/bitchirp.toml model --corner tt`, extracted core).

Block runs at half the bias current
-----------------------------------

The model's block deck first fed its two bias blocks (one for the driven
core, one for the core whose noise is read) from one 50 uA source, so each
mirrored 25 uA. VB_VAR came out at 0.80 V instead of 1.00 V and the pair
leaf's flicker corner at 7.6 MHz instead of 12.3 MHz. Each bias block now has
its own reference current.

Leakage samples at 14 s
-----------------------

The leakage bench first simulated the whole analog macro, and one sample took
14 CPU seconds, which over 80 samples is 19 CPU minutes. The detectors, the
comparator and the pin buffers play no part in the fundamental at the load,
so the bench now simulates the output path alone (both cores with the bias
block, transformer, traps, buffer and load) at 6 to 7 s a sample. `make
leakage-check` reruns the same decks, with the same mismatch draw, for longer.

Bank-bit fault caught by 0.03 % at tt
-------------------------------------

With core A's B0 wired to VTUNE, the bank switch is partly on at 0.55 V, so
the one fixed capacitance fitted there takes up part of the step, and the
model missed the whole circuit by only 0.325 % at tt against the 0.3 % row
(0.326 % at slow_cold). At fast_hot the switch is further on at 0.55 V and the
miss is 0.403 %, so the project's own row for the model's faults sits at
fast_hot. Neither the model nor its row was changed for the fault.

Trap-feed fault stopped the main bench
--------------------------------------

A feed inductance typed ten times too large (0.90 nH) was tried as the third
circuit fault. The common-mode peak then falls below the main bench's 10 GHz
sweep, and the bench stops with an error rather than printing a figure, which
the sign-off counts as a crash and not a catch. The third circuit fault is
instead core B's varactor bias pin wired to VTUNE on its instance line, which
the model bench shows as a 0.85 % miss at tt.

Reversed winding is no fault of the macro
-----------------------------------------

Core B's winding connected with its ends swapped on the transformer's
instance line was also tried as a circuit fault. The start-up bench then
prints a mode error of 180 degrees at tt (`signoff sim signoff/bitchirp.toml
startup --corner tt` on a patched copy), but the cores simply lock with core
B's tank reversed, which is still the coil's even mode, and the output and
start-up times are unchanged. A slip that the macro does not notice is no
planted fault, so it was not kept.

Control-line noise of 28 to 74 nV/sqrt(Hz)
------------------------------------------

Once the phase-noise bench counted the noise on the varactors' control
voltage, the first drawn network failed the phase_noise row at every corner
(-87.4 dBc/Hz at tt, -82.7 at fast_hot, `signoff sim signoff/bitchirp.toml
phasenoise` at four corners, extracted core). Core A's mean gate against VS
carried 43 nV/sqrt(Hz) at 1 MHz at tt and 74 at fast_hot. Most of it was the
VB_VAR source's own flicker and channel noise, which nothing filtered, and the
rest the two 65 kohm feeds, whose midpoint sat on VB_VAR's 1.9 pF and so saw
an AC ground. VB_VAR is now filtered (1 Mohm in ten sections and 5.4 pF, a
corner near 30 kHz), and each core reaches its gates through a line of its
own, described in the next notes.

Feed noise crossing between the cores
-------------------------------------

The first repair put one 1.5 Mohm line in the bias block and left the cores'
65 kohm feeds as they were. The mean of all four gates then read 7.1 nV/sqrt(Hz)
at tt, but each core's own mean read 17, because the feeds of one core drove
the other core's gates through the shared, now light, VB_VAR net. The two
cores' deviations cancel only as long as their coupling holds them to one
frequency, which is too much to lean on. Each core now has its own
4.7 Mohm line from its VB_VAR pin to the midpoint VM of its two 65 kohm
halves, inside vco_core, and the bench reads one core's mean (5.2 to
7.7 nV/sqrt(Hz) at the four corners).

A longer line did not help
--------------------------

At fast_hot a 4.7 Mohm line gave 9.95 nV/sqrt(Hz) with a 1 kohm VS feed,
against the 10 nV target. Sixteen sections (7.5 Mohm) in place of ten gave
8.09 against 8.24 nV/sqrt(Hz): the line's own capacitance makes its
admittance at 1 MHz nearly independent of its length once it is longer than
its diffusion length, so its noise current stops falling. What helps is
more capacitance at the gates. The coupling capacitors went from 24 to
29.5 um square (860 fF to 1.3 pF), and the VS feed from 2.2 kohm to
550 ohm (rppd 2 um wide), whose noise moves VS against the gates
directly.

Varactor oxide at 1.57 V
------------------------

At VTUNE 0.15 V the varactor gates reached 1.84 V peak against a VS of
0.15 V at tt (1.57 V across the oxide), because the gates swing about 0.7 V
around a bias near 1.0 V, and the larger coupling capacitors add to the
swing. VB_VAR's offset over the threshold replica went from 0.55 V to
0.26 V (R1 from 54 to 24 um). The tuning curve moved up by about 100 MHz
but kept its slope, because the swing averages the C-V curve over about
1.4 V. The range then fell to 948 MHz at slow_hot with only 398 MHz above
0.55 V, so the varactor halves went from 90 to 94 um. The oxide now sees at
most 1.41 V at the four corners (tuning prints varactor_vmax_v).

Every transient 1.5 times slower
--------------------------------

The two lines and the filter added about 340 equations to the macro, and
each whole-circuit transient took 1.5 times as long at the same time points
(a kicked band deck at tt: 21 s before, 33 s after). Replacing the poly
resistors with ideal ones saved only a tenth, so the cost is the sparse
solver's fill-in, not the resistor model. KLU solves the same deck in 22 s
with the frequency equal to nine digits, so every deck without a noise
analysis now runs with KLU. Noise decks keep the default solver, because KLU
breaks .noise.

Detector fall of 17.8 ns at slow_cold
-------------------------------------

The detector bench steps the tank at TPA from both cores' largest amplitude
(0.815 V) to nothing. At slow_cold the 5 uA bleed had to bring OUT - REF
down from 516 mV, plus about 65 mV of comparator kick-back as STROBE falls
with the state, at about 33 mV/ns, which took 17.8 ns against the 15 ns row.
The unit deck's 12 ns came from a 0.3 V peak. The bleed devices M2 and M4
went from 0.5 to 1 um wide (10 uA), and the worst fall is now 8.2 ns, at the
cost of 11 mV of the smallest step. A bleed device four times too long is
now caught by the detector bench and is planted as a fault.

Repeated time points in the detector's record
---------------------------------------------

ngspice takes steps far below 1e-20 s after each PWL corner, and wrdata with
12 digits prints them as one time, which read_wrdata refuses. The detector
bench puts the record on a uniform grid of half the largest step before
wrdata. With the step left to the error control the detector's levels moved
by 5 %, so the bench caps it at 10 ps, which agrees with a 2 ps cap within
0.01 ns.

One core with an ideal VTUNE source
-----------------------------------

The model's v_ctrl first came from the model bench's one-core block deck,
with an ideal VTUNE source. It read 47.1 nV/sqrt(Hz) at tt on the first
network where the macro read 43.3, because the second core's feeds load the
shared VB_VAR and the bench's source resistor reaches VS. The model's v_ctrl
now comes from a block run of both extracted cores on one bias block with
the benches' 1 kohm and 1 pF VTUNE source, which reads the macro's figure.

Output power at an even-mode Q of 15
------------------------------------

With the winding loss raised so that the even mode's Q is 15 (`make
even-mode-q`), the output power at slow_hot fell by about 10 dB while the
tank amplitude fell only 15 %. The tail node's 2f voltage barely changed,
but the common-mode 2f at the tank and at the taps fell to about a third, so
the loss is in how the coil's common-mode path turns the 2f current into
voltage at the taps. The cause was not traced further. The record in
doc/even_mode_q.rst lists the miss.

Bank-bit fault missed at fast_hot
---------------------------------

On the core with the quiet varactor bias the faults check no longer caught
core A's B0 on VTUNE at fast_hot: the model missed the whole circuit by
0.206 % against the 0.3 % row (`signoff run signoff/bitchirp.toml`, faults).
At fast_hot the B0 switch is already mostly on at VTUNE 0.55 V, where the
model's fixed capacitance is fitted, so most of the fault's step is absorbed
there. A patched copy gave 0.181 % at tt, 0.281 % at slow_hot and 0.358 % at
slow_cold, where the switch turns on later in the sweep, so the project's row
for the two instance-line faults now sits at slow_cold. Neither the model
nor the design was changed for the fault.

CI at 221 CPU minutes
---------------------

With the quiet varactor bias, the second phase-noise code and the detector
bench, `.ci/run` on a fresh clone with an empty HOME (8 cores, nothing else
running) took 221.2 CPU minutes of all its processes and 34.3 minutes of
wall time, against the 200 CPU minutes and 30 minutes of the budget. The
benches' own simulator time was 203.5 minutes: self-test 67.0 (52 before),
margin 33.4 (21 to 25), tuning 24.5 (17 to 21), main 23.2 (18 to 20), model 17.6
(12 to 16), phasenoise 11.6 (2), startup 10.2, leakage 9.5, detector 3.2.
Most of the growth is the larger matrix of the two gate feed lines, which
KLU recovers only in part, and the phase-noise bench's second code and its
K_VCO runs. Not yet done, and the next levers: Leeson's f0 and amplitude
from the K_VCO runs instead of two noise-started transients (about 5 CPU
minutes), ten bent rhigh sections per line in place of twenty straight ones
(about a tenth of every whole-macro transient), and a self-test that starts
closer to its first state.

Self-test held at a 1.5 ps step by XSPICE
-----------------------------------------

The self-test was the longest bench, 65 to 77 CPU minutes over its four
corners, though its step was left to the error control with a 10 ps cap.
ngspice lowers trtol from 7 to 1 for the whole circuit as soon as a deck holds
an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log),
and the sequencer's bridges and d_cosim are such devices. The analog blocks
of the whole-circuit decks were therefore held to a seven times tighter
truncation error than in every other bench, and the self-test stepped at
1.5 ps while a core ran. `set xtrtol=7` in every run folder's .spiceinit
restores the default: the healthy run at tt steps at 4.5 ps and takes 42,000
time points instead of 102,000, accepted and rejected together. The main bench
is held by its 1 ps cap and is unchanged.

The healthy deck of the self-test at tt (schematic blocks, extracted cores),
run by ngspice alone, gave these readings before the strobes of the three
states. The reference is the same deck with trtol 1 and a 0.5 ps cap. The
readings use the bench's present measurement (below).

.. list-table::
   :header-rows: 1

   * - Run
     - Step while a core runs
     - Tank, A / B / both (V)
     - OUT - REF, A / B / both (mV)
     - Bits
   * - trtol 1, 0.5 ps cap (reference)
     - 0.5 ps
     - 0.9671 / 0.9485 / 1.5310
     - 270.1 / 309.3 / 465.7
     - 1 1 1
   * - trtol 1 (before)
     - 1.5 ps
     - 0.9639 / 0.9450 / 1.5286
     - 268.7 / 307.4 / 464.5
     - 1 1 1
   * - trtol 7 (now)
     - 4.5 ps
     - 0.9577 / 0.9393 / 1.5328
     - 266.2 / 302.9 / 465.8
     - 1 1 1

Against the reference the tank amplitudes now read up to 1.0 % low instead of
0.4 %, and OUT - REF up to 6.4 mV low instead of 1.9 mV. That is the price of
the bench's CPU. The row's figure is the number of wrong bits, which compares
each state's amplitude with half the healthy one and OUT - REF with a 75 mV
threshold, so it is unchanged, but the printed amplitudes and detector
readings are coarser than before, by the amounts above. trtol 2 and 3 gave
steps of about 2.3 and 2.8 ps and errors between the two.

The detector's OUT - REF carries about 15 mV of ripple at the tank frequency,
and the bench read it at the strobe's instant, so any change of the tank's
phase at the strobe moved the reading by up to 30 mV (24 mV at tt in the
third state between the two tolerances). The bench now reads its mean over the
four tank periods before the strobe, as the detector bench does, and the
envelope takes each cycle's peaks between samples (waveform.vertex), which
at 4.5 ps would otherwise read 0.3 % low.

Enables at the fifth clock edge after reset
-------------------------------------------

The input synchronisers were cleared by the synchronised reset, so they began
to sample EN and TEST only once the reset synchroniser had released, and EN
reached the tails at the fifth clock edge, 20.5 ns into every whole-circuit
run. In the main bench those 20 ns stepped at 1 ps with both cores off and cost
more than half of the run (113 of 208 CPU seconds at tt). The synchronisers
are now cleared by the RST_N pin, so they fill while the reset synchroniser
releases and EN acts at the third edge, 10.5 ns. The sequence logic still
leaves reset on a clock edge through the synchronised reset, and the
sequencer's bench and reset test pass unchanged. The routed sequencer has
135 cells instead of 137, and its slack moved from 2.67 to 2.64 ns (setup,
slow) and from 0.125 to 0.109 ns (hold, fast). The main bench stops at
24 ns instead of 34, which keeps the same 10.5 ns from the enable to the end
of its window, and the self-test stops at 150 ns instead of 160.

Frequency runs at a 2 ps step
-----------------------------

A band run at tt (code 2, VTUNE 0.55 V, 3.5 ns) read 24.0386 GHz at a 2 ps
step, 24.0826 at 1 ps and 24.0940 at 0.5 ps. The error falls with the square
of the step, so the step-converged output is about 24.0978 GHz and the 1 ps
runs read 15 MHz (0.063 %) low. The trapezoidal rule turns a lossless
resonator by 2 atan(w h / 2) a step instead of w h, which accounts for
11.5 MHz of that at 1 ps. measure.spectrum.trapezoidal_frequency takes it out
of every settled frequency, over the record's own steps. Corrected, the 2 ps
run reads 24.0845 GHz, 13 MHz low, and the 1 ps run 24.0941, 4 MHz low. The
band decks (the band search, tuning, the model's sweep and K_VCO) now step at
2 ps and report corrected frequencies at 60 % of the CPU. The convergence was
checked at this one point only, where the corrected 2 ps figure lies nearer
the converged value than the 1 ps figure did. Largest
terminal voltages are taken between samples (stress.peak), because a 2 ps
step can miss a 12 GHz peak by 0.3 %.

In CI the tuning bench's frequencies moved by at most 3.5 MHz (slow_hot,
f_bottom_ghz 23.5768 to 23.5803 GHz), by 0.5 MHz at tt, and tuning_bottom's
worst from 23.637 to 23.639 GHz (slow_cold). The model's error against the
transistors moved from 0.156 to 0.150 % (slow_hot), K_VCO's spread from 15.1
to 15.3 %, and the phase-noise bench's K_VCO by at most 0.5 % (fast_hot,
code 7), which moved its control-line term by 0.05 dB. The main bench keeps
its 1 ps step, because it also reads the output power through the 24 GHz
trap and load, whose resonances the same rule shifts by 0.19 % at 1 ps and
0.76 % at 2 ps. Its f_out_ghz is read as before, without the correction.

The leakage bench's figure is a ratio of the taps' harmonics to the tanks',
which the same numerical frequency enters on both sides, so its deck also
steps at 2 ps, and only the buffer's AC gain is read at the corrected
frequency. At slow_cold sample 12, the worst, h1_rej_db reads 45.712 dB at
0.5 ps, 45.701 at 1 ps and 45.682 at 2 ps with the corrected gain (45.712 at
1 ps as the bench read it before, with the gain at the uncorrected
frequency). At slow_hot sample 12 it moved from 45.923 to 45.877 dB.

Kit buffers on held bench inputs
--------------------------------

Every bench fed the macro's logic inputs through a kit buffer, four
transistors each, 28 in a band run, although the band bits, the enables that
do not switch and the strobe only hold a level. They cost about 18 % of a band
run. A held input is now its source behind the buffer's own output
resistance and capacitance, and an input with edges keeps the kit buffer.
Each bench run reads them from an AC run of the cell at 12 GHz at its own
corner, because they move with it: 1.7 kohm high and 0.97 kohm low at tt,
2.4 and 1.41 kohm at slow_hot, about 1.7 fF. With 1 kohm and no capacitor
the band run at tt read 3.2 MHz higher than with the buffer, with the
buffer's values 1.1 MHz lower (24.0816 against 24.0826 GHz). With the tt
values at every corner the main bench's common-mode peak at the taps moved by
up to 1.3 % (slow_hot), which the corner's own values take back. In CI the
main bench's common-mode peak moved by at most 0.13 % and its 12 GHz
rejection by at most 0.02 dB, the detector's settling time did not move
(8.21 ns at slow_cold) and its fastest step by 0.1 %, and the start-up times
by at most 0.02 ns (core A alone at slow_hot, 2.30 to 2.32 ns), the last
with the envelope's peaks now taken between samples.

In the margin bench the bench's buffers came ahead of the macro in the deck,
so their transistors drew their mismatch first, and without them every
transistor of the macro draws a different value from the same seed. The
margin's 80 samples are therefore a new draw of the same distribution: the
nominal run at slow_hot reads 2.437, 2.437 and 4.716 with either input, but
sample 3 at slow_hot moved from 2.423, 2.396 and 4.654 to 2.430, 2.434 and
4.703. No other bench runs samples behind the bench's buffers.

In CI the worst of the 40 samples at slow_hot moved from 2.37 (sample 23),
2.36 (sample 18) and 4.60 (sample 18) to 2.37 (sample 27), 2.38 (sample 11)
and 4.62 (sample 27) for core A, core B and both, and at slow_cold from 2.99,
3.00 and 5.78 to 3.01, 3.03 and 5.83.

Margin operating points by Newton
---------------------------------

The margin deck went straight to gmin stepping for each of its 98 operating
points a sample, because plain Newton once failed there. On the present macro
Newton finds all 98 at slow_hot (sample 3), and ngspice falls back to gmin
stepping where it does not, so the deck now tries Newton first. The
admittance records agree within 2e-5 and the deck takes 7 % less CPU. The
pair leaf's drain and source now follow core A's tank and tail through
controlled sources, so its gm and gds are read from the operating point of
the state's AC run, and the eight extra operating points a sample are gone.

Ten line sections save nothing
------------------------------

Ten bent rhigh sections per gate feed line in place of twenty straight ones
were expected to save about a tenth of every whole-macro transient. A band run
at tt with the extracted line merged into ten sections took 22.6 CPU seconds
against 22.7 with twenty, because KLU already solves the line's nodes
cheaply, so the line was left as drawn.

CI at 132 CPU minutes
---------------------

With the changes above, `.ci/run` on a fresh clone with an empty HOME (8
cores, nothing else running) took 132.3 CPU minutes of all its processes and
20.2 minutes of wall time, against the 200 and 30 of the budget. A second
such run, with the figures of the first in the documents, took 121.9 CPU
minutes and 18.1 minutes and printed the same figures. By line of
the CPU table, with the figures of the run with the quiet varactor bias in
parentheses: self-test 30.8 (65.4), margin 25.6 (39.8), main 15.0 (25.6),
tuning 12.2 (26.0), model 8.3 (19.1), phasenoise 6.7 (11.0), start-up 8.1
(10.5), leakage 6.0 (10.5), detector 2.7 (3.1), seq_flow and seq_bench 3.2
(3.2), and 13.7 (16.7) for the faults, builds, extraction, tests and
vco_core's own bench. The band search is still the transient one, of five
to seven runs. Predicting the code from block runs of one core and
confirming it with one transient would save, by estimate, about 4 CPU
minutes in each of main and model, and was not needed within the table.

Tail line left out of the phase-noise count
-------------------------------------------

The phasenoise bench added Leeson's term and the control line's and nothing
else, but the tail line moves the frequency through pushing. On the macro
with the quiet varactor bias (tt, code 2, VTUNE 0.55 V), ±20 uA of bench
current into the line moved it by 24 mV and the output by −95 MHz
(−3.9 GHz/V), and .noise put 21.7 nV/sqrt(Hz) on the tail gates at 1 MHz,
mostly from the reference mirrors, the line diode and the enable switches,
because the line's 10.8 pF on the diode's 1/gm had its corner near 15 MHz.
That term is about −84 dBc/Hz, 12 dB above the rest.

The bench now reads K_tail from two settled runs with ±20 uA into the line
diode's node, ahead of the filter, in the code whose Leeson term is worse,
and v_tail from .noise of the line at the tail gates with the tail leaf's
own gate noise added from a block run of the leaf at the macro's operating
point, halved in power because the two cores' devices are independent. It
fails if the other code's Leeson and control terms alone exceed the total.
The model reads the same term from its own runs. The line itself was then
made quiet (the notes below). In the CI run of the quiet line the tail term
is −108.3 dBc/Hz at tt (K_tail −4.87 GHz/V, v_tail 1.12 nV/sqrt(Hz)),
−109.9 at slow_cold, −109.4 at slow_hot and −106.7 at fast_hot, and the
total is −94.5 dBc/Hz at worst (fast_hot), against −94.7 (slow_hot) before
with two terms (`signoff run signoff/bitchirp.toml`, bench phasenoise,
extracted core).

Where the tail's pushing comes from
-----------------------------------

At tt in code 0, ±20 uA into the line moved it by 21.1 mV, the tank amplitude
from 1.633 to 1.728 V and the output by −103 MHz (K_tail −4.87 GHz/V). A
20 kohm loss across each tank with no bench current took the amplitude down
by 0.047 V and the output up by 54 MHz, the same −1.14 GHz per volt of
amplitude. The amplitude's 4.5 V per volt of the line times that slope gives
105 % of K_tail, so the pushing is carried by the amplitude through the
average capacitance of the varactors and the pair, and no part of it by a
bias-dependent capacitance. With the bank's three off switches left out the
gain rose to −5.8 GHz/V, so the off bank damps it rather than adds to it.
Lowering it would take a flatter average capacitance against amplitude, which
means a new varactor bias against its C-V curve, or an amplitude held by the
supply rather than by the tail current. Both move the tuning and stress
plans, so the gain was left as it is, and the line was made quiet instead.

Sixteen times the tail area was not enough
------------------------------------------

Behind any filter the tail devices' own noise stays. Block runs of one tail
device at 1.93 mA with its drain at 0.45 V gave at its gate at 1 MHz:

.. list-table::
   :header-rows: 1

   * - W by L (um)
     - tt (nV/sqrt(Hz))
     - slow_hot (nV/sqrt(Hz))
     - gm at slow_hot (mS)
   * - 32 by 0.3 (before)
     - 6.8
     - 8.2
     - 7.7
   * - 128 by 1.2
     - 2.4
     - 3.0
     - 8.7
   * - 256 by 2.4
     - 1.8
     - 2.2
     - 8.8

Sixteen times the area at the same W/L left 3.0 nV at slow_hot, about 2.1 on
the mean of the two gates, more than the whole 2.0 nV of the tail's budget,
because the channel's white noise (about 1.5 nV at 8.7 mS and 105 C) does not
fall with area. We took 256 by 2.4 um, 64 times the old area at the same
overdrive and headroom. The larger L also raises the device's gm by about 15 %,
and K_tail at tt in code 0 with it, from −4.2 GHz/V with the old tail to
−4.9 (settled runs of the extracted cores). In the macro
the tail leaf reads 1.27 nV/sqrt(Hz) at tt and 1.67 at slow_hot.

Gate leakage across a megohm line
---------------------------------

A 256 by 2.4 um gate leaks 11 nA at ff and 105 C in the kit's model (2.4 nA at
tt). Through the 2.6 to 4.9 Mohm first sized for the line, the two tail gates
would have sat 60 to 110 mV below the diode at fast_hot, a third to a half of
the tail current. The line is 1 Mohm of rhigh in ten sections into 19.8 pF of
MIM beside the gates' own 9 pF. That puts the corner near 5 kHz and the line's
floor at 0.66 nV/sqrt(Hz) at 1 MHz at tt, and holds the drop to 4 mV at tt
and, by hand from the leakage, about 22 mV at fast_hot.
The line diode has the tail devices' L and sits on the unfiltered side, so no
loop closes around the filter.

A series switch alone still moved the line
------------------------------------------

With the enable as one series switch in the tail leg, an off tail device sits
in triode with no drain voltage. At enable it goes into saturation and its
channel gives back about a third of Cox W L Vov, some 0.2 pC for 256 by
2.4 um by hand, which would have lifted the 29 pF line by about 8 mV, 4 % of
the current, for some 30 us. The enable therefore steers the current. EN
closes the switch into the pair and, through a small inverter, opens its twin
into a diode-connected dummy from VDD, which holds the leg near its running
level, so the device stays in saturation in both states and its gate charge
does not change. The startup bench now prints the line's largest move in each
record, 0.39 to 1.14 mV per core over the four corners, and the tail current
5 ns after each enable is within 0.3 % of its final value (CI run, bench
startup, extracted core). The cost is that each tail draws its 1.9 mA whether or not
its core is enabled, which the datasheet states.

The buffer's bias pushed at −105 dBc/Hz
---------------------------------------

The detector's bias moves the output by only −0.013 GHz/V and EN_RF's level
by −0.002 GHz/V, but VB_BUF moves it through the buffer's input capacitance
on the centre taps: −0.40 GHz/V at tt in code 0, −0.33 at fast_hot in code 0
and −0.22 at slow_hot in code 7 (settled runs of the macro on the extracted
core with 0.1 uA each way into the node). Its diode gave 19 nV/sqrt(Hz) at
1 MHz, a term near −105 dBc/Hz. VB_BUF feeds only gates, so it now leaves
the bias block through 200 kohm of rhigh into 21.6 pF, a corner near 37 kHz.
A first filter of 1 Mohm in ten sections into 5 pF reached 3.1 nV/sqrt(Hz),
but its ten kit resistors cost about 9 % of every whole-macro transient. The
single section into 7.3 pF that replaced it left 7.8 nV/sqrt(Hz) at fast_hot,
a term of −113 dBc/Hz at −0.40 GHz/V, because the resistor's own noise sets
the floor, so the capacitor grew instead. The phasenoise bench prints VB_BUF's
density and its term at the largest gain, −121 dBc/Hz at fast_hot
(`signoff sim signoff/bitchirp.toml phasenoise --corner fast_hot`, extracted
core), and fails if that term rises above −115.

Every operating point fell back to gmin stepping
------------------------------------------------

On the first CI run with the quiet tail the margin bench took 46 CPU minutes
against 36, and every one of its 98 operating points a sample started
dynamic gmin stepping. Started from zero, Newton did not converge once the
tail gates' leakage flowed through the line's 1 Mohm, and it failed in the
same way on VB_VAR's line at some tuning voltages. A `.nodeset` on both lines
at their own levels lets Newton converge. The levels come from one operating
point of the bias block with both tail leaves on it in each bench run. The
basin is narrow, since at tt a guess 57 mV above the line's 0.543 V still
failed while one within 25 mV converged. The margin's nominal sample at
slow_hot went from 46 to 25 CPU seconds with the same ratios to 4 digits.

The supply reaches the varactor gates
-------------------------------------

`make pin-pushing` found the supply's gain at 1 MHz to be 1.1 to 1.4 GHz/V,
more than the static −0.62 GHz/V. Over 90 % of it comes through the varactors'
control voltage, because their gates are AC-coupled to the tank, whose common
mode is VDD, and above VB_VAR's corner they follow the supply at about
0.9 V/V. At slow_hot that leaves at most 6.9 nV/sqrt(Hz) of supply noise at
1 MHz for the total to stay 2 dB inside the row. No change was made. The
datasheet gives the allowance at each corner (doc/pin_pushing.rst), so the
supply must come from a quiet regulator.

CI at 160 to 169 CPU minutes with the quiet tail
-----------------------------------------------

The first clean-clone CI of the quiet tail (8 cores, nothing else running)
took 189.7 CPU minutes and 28 minutes, with four lines over: margin 46.4
against 36 (the gmin stepping above), main 17.6 against 17, start-up 10.5
against 10 and the detector 3.3 against 3. Each new kit resistor costs about
as much as a transistor in a transient, and the macro had gained ten in the
tail line, ten in VB_BUF's first filter and ten transistors in the tail
leaves. With Newton converging again and VB_BUF's filter cut to one
section, the CI run of commit 10b155a took 168.9 CPU minutes and 24.9
minutes, every line within the table: self-test 49.2 (55), margin 31.0
(36), main 16.9 (17), tuning 13.1 (16), model 11.3 (16), phasenoise 9.3
(12), start-up 9.4 (10), leakage 7.9 (9), detector 2.8 (3), seq_flow and
seq_bench 3.8 (4), and 14.3 (17) for the faults, builds, extraction, tests
and vco_core's own bench. The CI run of 4e1a10d, identical in these
benches but for VB_BUF's capacitor (its vco_core configuration failed,
since the core's own bench then lacked the bias block), took 158.2 CPU
minutes with main at 16.2, so two runs alone on the same machine differ by some 7 %. The CI run
of 235145c, whose model takes K_tail on the leakage bench's output path,
took 159.6 CPU minutes and 23.3 minutes with main at 16.4. Main is the line
with least room, and the band search that predicts the code from block runs
of one core is the lever left for it.
