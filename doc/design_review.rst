Design review
=============

The architecture (bitchirp architecture) was reviewed before design work by
reviewers who had no part in it and read only the specification, the
architecture and the locked limits. The first ten findings below are theirs.
The last two came from a second reading of the architecture and the
specification, done by reading alone. Every fix is in the architecture or in the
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
     - selftest at every corner (bits_wrong, bit_dead_b_*). A planted
       slow-bleed detector is not built yet (pending).
   * - 3
     - A follower on the 50 ohm output moves 1 to 17 mV for one core alone,
       which a 5 mV offset sigma cannot resolve with one threshold.
     - medium
     - The detector takes tank node TPA, which swings for either core alone,
       with dummy detectors on the other three tank nodes. The comparator's
       pairs are sized for an offset sigma of at most VTH/6.
     - selftest prints detector_*_mv (OUT - REF at each strobe). The 40-sample
       run of detector and comparator at slow_hot is a later make target
       (pending).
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
     - margin prints gm and gds of core A's pair device at codes 0 and 7 and
       both VTUNE ends.
   * - 9
     - The architecture's CPU ceilings added up to about 288 minutes, which 2 cores
       cannot finish.
     - high
     - Benches are sized by count, the band search simulates 14 points, and
       each bench records its simulators' CPU time.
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
       the benches then run on its extracted netlist.
     - Not built yet (pending). Until then sign-off reports those rows as met
       on the schematic.
   * - 12
     - A band search on the cores, transformer and traps alone, with an ideal
       VB_VAR, can pick a code that misses the band in the whole circuit.
     - medium
     - The band search and the tuning sweep simulate the whole analog macro,
       with the transistor-level bias block, the buffer and the detectors.
     - tuning and band search (benches/band.py) use bitchirp_analog.
