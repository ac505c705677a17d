Design review
=============

The architecture (bitchirp architecture) was reviewed before design work by
reviewers who had no part in it and read only the specification, the
architecture and the locked limits. The first ten findings below are theirs.
Rows 11 and 12 came from a second reading of the architecture and the
specification, done by reading alone. Rows 13 to 18 came from runs of the
first whole circuit at four corners and from a reading of the plan for the
corners, the layout, the model and the flow by one reviewer who had no part in
it. Rows 19 and 20 are the two findings of that review that belong to the
model, and came with it. Rows 21 to 26 came from a review of the landed
macro, read as a designer reads it at a review and checked with short block
runs of the schematic core, and they cover the noise on the varactors'
control line, the varactors' stress, the even-mode Q and the detector's
settling. The same review's findings on the band bank's off state, the
trap in the running circuit, the stress of the other core devices and the
common-centroid varactors and bank are not yet repaired, and their figures
stand on the pending list where they miss a target. Rows 27 to 32 came from the
review of the macro with the quiet varactor bias, and rows 28 to 32 cover
the tail line's noise, the pins' pushing and the enables. Every fix is in the architecture or in the
design, and no limit was eased. The last column names the run that shows each
case. Where the part that covers it is not built yet, the row says which part
will, and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A trap tuned to the tap's own capacitance leaves the tank's common-mode
       capacitance to short the 2f current, so the taps carry tens of mV and
       the common-mode network resonates near 12 GHz.
     - high
     - The feed resonates the whole common-mode network at the tap near
       24.1 GHz with Q 10. The coil has coupled halves, a tail MIM carries the
       2f current, the varactors are kept out of the common mode (see the
       design notes) and the buffer takes 30 to 100 mV.
     - main prints cm_peak_low_ghz, cm_peak_high_ghz, cm_peak_ohm and
       cm_rejection_12g_db from an AC run at codes 0 and 7 and both VTUNE ends,
       and tap_2f_a_mv and tap_2f_b_mv from the whole circuit.
   * - 2
     - With two healthy cores the right answer is always 111, so a stuck
       comparator or a detector that never falls still reads correct.
     - high
     - The self-test runs twice, healthy and with core B's tail gate pulled to
       VSS by the bench, and the expected bits come from each state's tank
       amplitude.
     - selftest at every corner (bits_wrong, bit_dead_b_*). A bleed device
       four times too long does not fail it: the detector unit deck then
       falls in 16 to 21 ns at the four corners, inside the 35 ns before the
       strobe, so that fault is not planted (pending, with the reason).
   * - 3
     - A follower on the 50 ohm output moves 1 to 17 mV for one core alone,
       which a 5 mV offset sigma cannot resolve with one threshold.
     - medium
     - The detector takes tank node TPA, which swings for either core alone,
       with dummy detectors on the other three tank nodes. The comparator's
       pairs are sized for an offset sigma of at most VTH/6.
     - selftest prints detector_*_mv (OUT - REF at each strobe).
       ``make detector-mismatch`` runs detector and comparator over 40
       samples at slow_hot in all six cases: every decision right, worst
       margin 51.8 mV (doc/detector_mismatch.rst).
   * - 4
     - Choosing the band at 0.55 V alone did not centre the window, because the
       varactor's C-V centre moves about 0.4 V over corners.
     - medium
     - The varactor gates are AC-coupled and biased from a threshold-tracking
       VB_VAR, and the code is chosen from settled frequencies at 0.15, 0.55
       and 0.95 V.
     - tuning prints the three frequencies for the chosen code and both
       neighbours at every corner.
   * - 5
     - A tail gate switched onto a weak bias line sags for 5 to 20 ns, and a
       line powered down by EN makes TEST with EN low read 000.
     - high
     - The reference and the tail line stay on whenever VDD is up, the line
       has 10.8 pF (over 60 times one tail gate), and EN_RF is forced high
       during a test.
     - startup prints tail_current_5ns_pct for each state. The healthy
       selftest run keeps EN low.
   * - 6
     - A voltage-limited swing at 1.32 V overstresses the pair, the varactor
       oxide and the bank switches.
     - high
     - The varactors are AC-coupled and the swing is current-limited.
     - main prints core_vmax_v, the largest gate, drain or source voltage
       difference of any core device, at every corner.
   * - 7
     - The varactor's Q is lowest mid-range, so margin rows read only at the
       VTUNE ends could pass while mid-range fails.
     - high
     - margin takes the worst over codes 0 and 7 and VTUNE 0.15 to 0.95 V in
       0.1 V steps.
     - margin prints ratio_*_015 to ratio_*_095.
   * - 8
     - A 30 um pair at 2 mA gives a ratio of 1.8 to 1.9 at slow_hot for a core
       alone.
     - high
     - The pair is 50 um and the tails carry 2 mA. The coil is larger than
       planned, which raises the tank resistance.
     - margin prints gm and gds of a pair device at codes 0 and 7 and both
       VTUNE ends, from a block run of the pair leaf at core A's operating
       point.
   * - 9
     - The architecture's CPU ceilings added up to about 288 minutes, which 2 cores
       cannot finish.
     - high
     - Benches are sized by count, the band search simulates 10 to 13
       points, and each bench records its simulators' CPU time.
     - CI prints CPU minutes by bench after sign-off.
   * - 10
     - A planted varactor fault could not fail its row, because the buffer
       rejects the fundamental by only about 17 dB at its loaded Q.
     - medium
     - The fault that must move a model figure is bank bit B0's switch gate
       wired to VTUNE.
     - Needs the model, which is not built yet (pending).
   * - 11
     - Rows specified on extracted transistors are judged on schematic
       netlists, while 40 fF of real wiring on each tank node would move the
       output by about 650 MHz.
     - high
     - vco_core gets a drawn layout and a configuration of kind analog, and
       every bench of the macro runs on its extracted netlist.
     - signoff/vco_core.toml (DRC, LVS, extraction, core_margin) and the
       layout key of vco_core in signoff/bitchirp.toml.
   * - 12
     - A band search on the cores, transformer and traps alone, with an ideal
       VB_VAR, can pick a code that misses the band in the whole circuit.
     - medium
     - The band search and the tuning sweep simulate the whole analog macro,
       with the transistor-level bias block, the buffer and the detectors.
     - tuning and band search (benches/band.py) use bitchirp_analog.
   * - 13
     - The bank was off-centre. The chosen codes were 0 at fast_hot, 2 at tt
       and 3 at both slow corners, and at ff with the passives at wcs code 0
       reached only 24.60 GHz, so the drawn wiring would leave no code.
     - high
     - The tank is centred on the extracted core: larger varactors (the
       extracted varactor tunes 30 % less, see the design notes), a bank
       step 25 % larger and the coil re-trimmed.
     - tuning prints the chosen code and its neighbours at every corner;
       ``make crossed`` at the five crossings (doc/crossed_corners.rst).
   * - 14
     - Output power had 0.36 dB of margin at slow_hot, and the extracted tap
       capacitance moves the common-mode peak lower.
     - high
     - The feed is retuned to the extracted common-mode network and the
       buffer carries 3.75 mA a side.
     - main at every corner on the extracted core (p_out_dbm,
       cm_peak_low_ghz, cm_peak_high_ghz).
   * - 15
     - CI took 33 minutes on 8 cores and 177 to 255 CPU minutes, 100 to 150 of
       them in the self-test, and ``make main`` 12.6 minutes.
     - high
     - Tones instead of sampled noise, trapezoidal integration, a band search
       of 10 to 13 runs side by side, a self-test at one code with its two
       runs side by side, merged fingers in the extracted core and a margin
       deck without repeated operating points (design notes).
     - ``.ci/run`` prints the CPU minutes of all its processes and of each
       bench.
   * - 16
     - A bench's own CPU record misses the faults, which signoff runs in
       copies of the project.
     - high
     - ``.ci/run`` reports the CPU time of every process it started, and the
       faults aim at rows of the project's own on one corner.
     - the last lines of the CI log.
   * - 17
     - The start-up runs stopped 19.94 ns after the enable, so a core that
       never starts met the 20 ns row.
     - high
     - The runs last 22.9 ns past the enable, and a core that has not settled
       at 0.2 V or more reports the record's length, which fails the row.
     - the tail-enable fault fails startup_core_b_typical with 22.93 ns.
   * - 18
     - Benches read inner devices and nets by schematic names, which the
       flat extracted netlist does not have.
     - high
     - Inner nets are mapped in one place (CORE_NETS in benches/circuit.py),
       and gm, gds and the pair's flicker corner come from a block run of the
       pair leaf at the macro's operating point.
     - margin prints pair_leaf_gm_* and pair_leaf_gds_*, phasenoise prints
       pair_leaf_flicker_corner_mhz, main prints core_vmax_v, all on the
       extracted core.
   * - 19
     - A model fitted on half the points of the whole-circuit sweep that it
       is compared with follows a smooth fault, such as a bank bit on VTUNE,
       and misses the held points by only 0.12 to 0.35 %. A fault patched
       into the core's schematic alone also breaks LVS first.
     - high
     - The model's capacitance comes from block runs of one extracted core
       whose pins the bench drives (C against VTUNE, C of each code), the
       coil's even-mode inductance from its own AC run, and only one fixed
       capacitance and the tank amplitude from the whole circuit at 0.55 V.
       The fault wires core A's B0 to VTUNE on its instance line in the top
       level, which the block runs do not see.
     - the faults check: tests/faults/bank_bit_on_vtune.patch fails
       model_frequency_slow_cold with 0.358 % against 0.3 % (0.181 % at tt,
       0.281 % at slow_hot, 0.206 % at fast_hot on the core with the quiet
       varactor bias), and core B's varactor bias on VTUNE with 0.891 %.
   * - 20
     - The model's phase-noise estimate left out the pair's flicker corner,
       worth about 11 dB at 1 MHz, so it printed about -106 dBc/Hz against
       the transistors' -95 and would have met the -96 stretch row.
     - medium
     - The model's Leeson term is multiplied by (1 + fc / fm), with fc from
       the model bench's own block noise run of the pair leaf at the block
       core's operating point, as the phasenoise bench does.
     - model prints pn_1mhz_dbc and pair_leaf_flicker_corner_mhz; the
       datasheet sets it beside phasenoise's estimate at each corner.
   * - 21
     - Leeson's term sees only the noise near f0. Noise at the offset on the
       varactors' control voltage moves the frequency directly, and on the
       first drawn network (65 kohm gate feeds, VB_VAR unfiltered) one core's
       mean gate against VS carried 28 to 74 nV/sqrt(Hz) at 1 MHz, so the
       phase_noise row failed at every corner once that was counted
       (-82.7 dBc/Hz at fast_hot) while the bench printed -95.5.
     - high
     - phasenoise adds L_ctrl = 20 log10(K_VCO v_ctrl / (sqrt(2) fm)) to
       Leeson's term in power, with v_ctrl from .noise of core A's mean gate
       against VS in the analog macro with the bench's VTUNE source, and
       K_VCO from settled frequencies at 0.45 and 0.65 V. VB_VAR is filtered
       to a corner near 30 kHz and each core feeds its gates through a
       4.7 Mohm line of its own to the midpoint of two 65 kohm halves. The
       model's estimate has the same term, with v_ctrl from a block run of
       both cores on the bias block and K_VCO from its own frequency
       equation.
     - phasenoise at four corners prints pn_leeson_dbc, pn_ctrl_dbc,
       v_ctrl_nv and kvco_ghz_per_v: v_ctrl 5.2 to 7.7 nV/sqrt(Hz), worst
       total -94.7 dBc/Hz at slow_hot. model prints model_v_ctrl_nv,
       model_kvco_ghz_per_v and pn_ctrl_dbc.
   * - 22
     - The phase-noise bench read band code 3 alone, while the chosen codes
       run from 2 to 4 and the lossiest bank state is code 7.
     - low
     - phasenoise computes both terms in codes 0 and 7 and reports the worse
       total, with every term of each code. The band search's code is not
       used, because the search costs more CPU than the second code.
     - phasenoise at four corners: code 7 is the worse at both slow corners
       (loaded Q about 15), code 0 at tt and fast_hot.
   * - 23
     - A gate feed of megohms is an RC line at 1 MHz. The kit's resistor
       model puts half of its body capacitance at each end, which hides the
       line's noise at the offset and hangs its capacitance on the gate at
       12 GHz.
     - high
     - Each core's 4.7 Mohm line is drawn and netlisted as twenty rhigh
       sections, and its noise is read from the extracted netlist. The line
       ends at VM, the midpoint of the two 65 kohm halves, which carries no
       tank signal, so its capacitance stays off the tank. Its noise floor
       did not fall with more length, so the gates got more capacitance
       (1.3 pF coupling capacitors) and VS a quieter feed (550 ohm).
       phasenoise checks that every poly resistor of the macro and every
       bias device has a share in the .noise summary.
     - phasenoise at four corners (v_ctrl_nv at most 10 nV/sqrt(Hz),
       noise_devices_checked), tuning at four corners (the tuning budget).
   * - 24
     - The varactors' oxide was read at VTUNE 0.55 V alone. With the gates
       near 1.0 V and 0.7 V of swing it reached 1.57 V at VTUNE 0.15 V at
       tt, against the 1.5 V limit, which holds from gate to source and
       drain (the bulk is the substrate and is judged against forward bias).
     - medium
     - VB_VAR sits 0.26 V over its threshold replica instead of 0.55 V, and
       the varactor halves grew from 90 to 94 um to keep 950 MHz of tuning.
       The pair's part of the stress is set by the amplitude and belongs to
       the tail-current trim.
     - tuning at four corners prints varactor_vmax_v over the chosen code's
       sweep from 0.15 to 0.95 V: at most 1.41 V (slow_cold). At the ss,
       -40 C, 1.32 V crossing it reads 1.57 V, on the pending list with the
       pair's stress.
   * - 25
     - Each winding has Q 15 alone, but in the even mode it sees L(1 + k)
       with the same loss, an effective Q of 22.5, and margin, amplitude,
       start-up and phase noise all rest on that.
     - medium
     - The datasheet states both figures. ``make even-mode-q`` runs main,
       phasenoise and the margin's nominal sample at slow_hot with the
       winding loss raised to an even-mode Q of 15, beside the design as
       drawn, and records both, misses too.
     - doc/even_mode_q.rst (``make even-mode-q``): at slow_hot with the
       even-mode Q at 15, output power falls to -26.5 dBm against the
       -18 dBm row and a single core's nominal margin to 1.83 against 2,
       while phase noise (-93.0 dBc/Hz) and both cores' margin (3.50) still
       meet.
   * - 26
     - The specification asks for a peak detector that settles within 15 ns,
       but no locked row held it, so a slow detector passed as long as the
       self-test still read right at the strobe.
     - medium
     - A locked row, detector_settling, at every corner. The detector bench
       drives the detector through the tank's own impedance, with the
       comparator, the bias block and the strobe as its load, and steps the
       amplitude at TPA between nothing and one core's smallest and both
       cores' largest amplitude. The bleed doubled to 10 uA to meet it. A
       bleed device four times too long, which the self-test tolerates
       within its 35 ns strobe, is now caught by this row and is planted.
     - detector at four corners: at most 8.2 ns (slow_cold); the faults check with
       tests/faults/slow_bleed_detector.patch fails detector_settling_typical.
   * - 27
     - With the quiet varactor bias CI took 231 CPU minutes and 35 minutes on
       8 cores, and the work still planned (the tail line's term, the
       calibration's record, margin samples at the lowest trim code) would
       bring it to about 285, some 140 minutes on 2 cores against CI's 120.
     - high
     - Each bench is held to its line of the CPU table of the architecture.
       Held bench inputs without kit buffers, band and leakage decks at a
       2 ps step with the trapezoidal rule's frequency error taken out,
       ngspice's default truncation tolerance in the decks with XSPICE
       devices, enables two clocks sooner after reset, and margin operating
       points without repeated runs (design notes).
     - ``.ci/run`` prints each bench's CPU minutes beside its line of the
       table: 132 CPU minutes and 20 minutes on 8 cores, every bench within
       its line (design notes, CI at 132 CPU minutes).
   * - 28
     - The phase-noise estimate left out the tail line, whose noise moves the
       frequency through pushing. On the macro with the quiet varactor bias
       (tt, code 2) ±20 uA into the line gave −3.9 GHz/V, and .noise put
       21.7 nV/sqrt(Hz) on the tail gates at 1 MHz, a term of about −84 dBc/Hz.
     - high
     - The phasenoise bench and the model add L_tail = 20 log10(K_tail v_tail
       / (sqrt(2) fm)) in power, K_tail from a pair of settled runs with a
       bench current into the line diode's node, v_tail from .noise of the line
       with the tail leaf's own gate noise added. VB_BUF (up to −0.40 GHz/V)
       is filtered and its term is printed and held below −115 dBc/Hz. EN_RF
       (−0.002 GHz/V) and the detector's bias (−0.013 GHz/V) are left out.
     - phasenoise at four corners prints each term, v_tail and K_tail: tail
       term −106.7 to −109.9 dBc/Hz, total −94.5 dBc/Hz at worst (fast_hot).
       model prints its own: −106.8 to −108.1 dBc/Hz.
   * - 29
     - The pins' pushing was unstated, and the static figures (−0.62 GHz/V for
       the supply) said nothing of the gains at 1 MHz, where the tail line and
       VB_VAR sit behind their filters.
     - medium
     - ``make pin-pushing`` measures the gains from VDD and IREF at 1 MHz at
       each corner (AC transfers to the tail gates and the control voltage,
       and the supply's direct path from settled runs with both filtered
       nodes held) and the largest pin noise that keeps the total 2 dB inside
       the row. The datasheet gives them.
     - doc/pin_pushing.rst (``make pin-pushing``): 1.06 to 1.40 GHz/V from
       VDD, over 90 % of it through the varactors' AC-coupled gates, and 2.0
       to 5.2 MHz per unit of IREF. At most 6.9 nV/sqrt(Hz) on VDD (slow_hot)
       and 89 pA/sqrt(Hz) on IREF (fast_hot) keep the total inside -94 dBc/Hz.
   * - 30
     - A filter on the tail line could not reach the budget, because the tail
       devices' own noise, the enable switch in series with each gate and the
       filter's floor all sit after it (−96.7 dBc/Hz together at tt).
     - high
     - The tail gates stay on one line fed through 1 Mohm of rhigh in ten
       sections into 19.8 pF, with a corner near 5 kHz. The tail device is
       256 by 2.4 um, 64 times the old area. The enable acts in the tail leg.
       The pushing was traced to the amplitude (design notes) and left as it
       is.
     - phasenoise at four corners: v_tail 0.87 to 1.52 nV/sqrt(Hz) on the
       mean of the tail gates (the line 0.45 to 1.06, one tail leaf 1.06 to
       1.67), against the 2.0 of the budget.
   * - 31
     - A trim ahead of the line's filter could not act within a 40 ns
       calibration state, and both cores turning on at once took charge from
       the line.
     - high
     - The trim will switch binary segments in the tail legs with every gate
       on the filtered line. The leg is drawn as 16 units of four tail
       fingers, each with its own series and steering switch fingers, joined
       only by light straps where the segments will be split.
     - The trim's own benches, when it is built. Today the startup bench
       shows that an enable leaves the line within 1.2 mV.
   * - 32
     - Enable charge and switch leakage would flow through the filter, so the
       line would sag at each enable and stay low for tens of microseconds.
     - medium
     - EN_A and EN_B steer each tail current between the pair and a dummy
       diode load from VDD, so the tail device stays in saturation and its
       gate charge does not change. No switch touches the line. The tails
       draw their current whenever VDD is up, which the datasheet states.
     - startup at four corners prints the line's largest move in each record
       (0.39 to 1.14 mV per core) and the tail current 5 ns after each enable
       (99.8 to 100.0 % of its final value).
   * - 33
     - The documents implied that any extraction holds the figures, and the
       200 us power-up wait missed slow_cold.
     - medium
     - They require merged fingers, since the model divides fringe by ng, and
       give 400 us.
     - None; worked out by hand.
