Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the sequencer's state changes and the
simulation time) and reported only faults they could show. A second reading of the plan later added
two cases on the sequencer and the wake-up measurement (S1 and S2). The table keeps each failing case,
how the design answers it and where it is checked. "Listed" means the check is named in
``signoff/pending`` and not yet run or not yet met.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Wake-up with the pulser at high impedance. Closing the pair puts 5 to 8 pC on TX and RX, which
       leaves only through the bleeds (6.3 us), so the output walks 60 to 95 mV and settles in 16 to
       19 us.
     - high
     - OFF and BIAS keep the pair closed with Mc on. The clamp Mk holds RX while the reset is held and
       opens one cycle before it. R_TX is 500 ohm.
     - ``system`` bench (pulser at high impedance until its burst), at every corner of the signoff
       run: ``wakeup_us`` against the output settled 5 us after PD release, ``rx_at_release_mv`` at
       the reset release.
   * - R2
     - The OTA in reset with the pair open sees about 2 pF at its input and rings or oscillates
       through transmit.
     - high
     - Mk grounds C_S whenever the reset is held, so the reset loop sees about 11 pF. The reset switch
       and the OTA's non-dominant poles are sized for 45 degrees.
     - ``loop`` bench: ``reset_phase_margin_deg`` (locked row reset_stability) at 0 and 85 C.
   * - R3
     - Recovery. Too short a RETURN leaves charge on TX, and Mc's turn-off charge has no path, so the
       output is 19 to 24 mV off at 1.5 us.
     - high
     - RETURN is 24 cycles and RELEASE 8 cycles with Mk on, then UNCLAMP.
     - ``system`` bench: ``recovery_us`` over more than 3 us after closing and
       ``rx_at_second_release_mv``, at every corner and in the ten mismatch samples (row
       recovery_mismatch). The TX_EN phase sweep at slow_cold is listed.
   * - R4
     - Switch junctions. The pair closing into the ring-down takes TX to -0.45 V, and Mc in the S well
       would see 0.56 V. PD during TRANSMIT let S float.
     - high
     - Mc is in the substrate with its body at VSS, Ma and Mc are equal. OFF is the return-to-zero
       state and PD is masked while TX_EN is high.
     - ``system`` bench: ``junction_forward_v`` over Ma, Mb, Mc, Mk and both well diodes, each printed,
       at every corner. The PD-during-transmit variant is listed.
   * - R5
     - Gain error at 32 dB. A single folded cascode at 1.62 V gives about 60 dB, and with the buffer's
       gm ro at 30 the error is -0.59 dB.
     - high
     - OTA gain at least 66 dB, buffer gm ro at least 50, the budget as a signed sum, C_S may be 41
       units.
     - ``gain`` bench at every corner, 0 and 85 C: ``error_32db`` with ``ota_dc_gain_db`` (at the
       operating point) and ``buffer_gain``.
   * - R6
     - Phase margin at 20 dB at fast and 0 C falls to 53 degrees with poles fixed at 250 MHz.
     - high
     - Non-dominant poles at least three times the crossover at every corner.
     - ``loop`` bench: ``phase_margin_deg`` at fast_hot, taken to 0 C by the row's temperatures.
   * - R7
     - Power-down current at fast_hot with the clock running reaches 4.9 uA through clocked
       flip-flops.
     - medium
     - CLK is gated at its input by the raw PD, every flip-flop is held in asynchronous reset and the
       release is synchronised.
     - ``powerdown`` bench at every corner: ``supply_ua`` per pin with the clock running,
       ``clock_stopped_ua`` with it stopped.
   * - R8
     - TX_EN in BIAS, SETTLE, RETURN or RELEASE was ignored, so a burst during SETTLE drove about
       37 pC per edge into the OTA input.
     - medium
     - TX_EN high moves every state but OFF to TRANSMIT at the next edge.
     - RTL state table, and the ``early_transmit`` bench, in which TX_EN rises in BIAS. The
       sequencer's own bench and a system run with TX_EN in SETTLE are listed.
   * - R9
     - Noise. The folding devices, the divider and flicker give 9.2 uVrms at tt against the 8 uVrms
       stretch.
     - low
     - Input pair at 15 mS per side. The honest total is about 8.2 uVrms at tt.
     - ``noise`` bench: ``input_uvrms`` with the largest device contributions listed.
   * - S1
     - A transmit during BIAS freezes VCM part-charged. TRANSMIT, RETURN and RELEASE did not raise
       fast, so VCM could charge only through the pseudo-resistor (milliseconds) while READY was
       asserted with the input pair cut off.
     - high
     - fast is held high in TRANSMIT and RETURN too, so VCM is recharged before every RELEASE.
     - ``early_transmit`` bench (TX_EN four cycles after PD release) at every corner: rows
       early_transmit_vcm, early_transmit_ready and early_transmit_sequence.
   * - S2
     - The wake-up figure took its settled value 5 us after PD release, so a VCM frozen 50 mV off
       (10 ms to decay) would pass as settled in about 0.9 us.
     - high
     - The system bench compares VCM with its final DC value (the divider tap, which VCM equals at DC)
       when fast falls, and gives no ``wakeup_us`` unless VCM is within 5 mV of it.
     - ``system`` bench: ``vcm_error_mv``, held by the project row vcm_frozen at every corner.
   * - L7
     - The whole-circuit bench took 12.1 CPU minutes at tt and CI 44 to 52 minutes against 30. The
       gate-level sequencer needs a 0.2 ns step cap to keep its state.
     - high
     - The sequencer netlist carries junction areas and wire loads. No step cap above 0.2 ns was
       found that keeps Newton converging after the clock edges, so the cap stays. The gain bench's
       open-loop sweep moved to the ``ota_gain`` bench, the early-transmit run ends at 3.1 us and
       the power-down run with the clock stopped lets the step grow. The whole CI time is listed.
     - Every bench prints its iterations and time points. ``system`` and ``early_transmit`` at
       every corner against the 0.2 ns runs (row sequence_counts and the state durations).
   * - L14
     - Mismatch sample 6 of the whole-circuit bench ran at 9.6 iterations a point against 3.8, and
       the flip-flops' internal nodes sat outside the rails.
     - medium
     - Junction areas on every device of the kit cells and a wire load on every net. They did not
       change sample 6 (13.3 iterations a point over its first 1.5 us with and without them), so
       the floating nodes are not its cause. The bias core and VCM reference are being sized for
       matching.
     - Short runs of the ten samples with iterations per point, VCM and supply current. The full
       ten-sample run is listed.
