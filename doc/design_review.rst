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
       recovery_mismatch). ``make variants`` runs TX_EN falling 0.1 ns before, at and after a
       clock edge at slow_cold, recorded in ``doc/records/variants.md``.
   * - R4
     - Switch junctions. The pair closing into the ring-down takes TX to -0.45 V, and Mc in the S well
       would see 0.56 V. PD during TRANSMIT let S float.
     - high
     - Mc is in the substrate with its body at VSS, Ma and Mc are equal. OFF is the return-to-zero
       state. PD is no longer masked: the transmit request holds the pair open until TX_EN falls,
       whatever PD does.
     - ``system`` bench: ``junction_forward_v`` over Ma, Mb, Mc, Mk and both well junctions, each
       printed, at every corner. The well junctions are read from their node voltages, since they
       are simulated as their capacitance (see the note on the well diode). ``make variants``
       raises PD 5 ns before and 5 ns after TX_EN falls at slow_cold (recorded).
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
     - A transmit request moves every awake state to TRANSMIT two to three edges after TX_EN,
       and opens the pair at once.
     - ``early_transmit`` bench (TX_EN in BIAS), the ``sequencer`` bench's case of TX_EN in every
       state, and ``make variants`` with TX_EN in SETTLE at tt (recorded).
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

First landing
-------------

The first landing was read against its netlists and waveforms, with the noise testbench run at
every corner, the sequencer's RTL and gate netlist in Icarus and OpenSTA, and whole-circuit cases
that the testbenches did not hold. L1, L7 to L10 and L14 are answered by the corner and layout work;
L2 to L6 and L11 to L13 are answered by the sequencer's repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L1
     - Noise at fast_hot and 85 C is 26.3 uVrms against 15, because VCM on 2.5 pF is no AC ground
       and the bias core's noise reaches the pair's non-inverting input.
     - high
     - VCM is held on 5 pF behind a pseudo-resistor four times longer, and the OTA runs at 2.85 mA
       with a 23 mS pair. The bias core is no longer among the largest contributions. On the
       extracted core the noise is 8.49 to 11.28 uVrms over the corners at 0 and 85 C, and
       9.51 uVrms at tt and 27 C against the 8 uVrms stretch, which is listed.
     - ``noise`` bench at every corner, 0 and 85 C (row noise), in the clean-clone CI run on
       cb36b6b; the stretch is printed at tt.
   * - L2
     - A gain code changed while listening switches a charged spare capacitor onto the summing
       node, and the output is lost for about a millisecond.
     - high
     - The sequencer latches G[1:0] in its own register, loaded only while fast is high, and the
       capacitor bank takes the code from there. A change while listening takes effect at the
       next transmit; the datasheet says so.
     - ``gain_change`` bench at every corner: project rows gain_change_step (no move above 5 mV
       at the change) and gain_change_20db (20 dB within 0.5 dB after the next reset).
   * - L3
     - TX_EN raised in power-down opens the pair late with the clock running and never with it
       stopped.
     - high
     - TX_EN sets a request flip-flop asynchronously, which holds sw_on low and rtz, the clamp
       and the reset high from every state, with or without a clock. The pair opens 3.1 ns after
       TX_EN at tt.
     - ``powerdown_transmit`` bench at every corner, one macro with the clock running and one
       with it stopped: project rows on the pair's gate during the burst (under 1 V), every
       junction (under 0.3 V) and the pair closed again after TX_EN.
   * - L4
     - TX_EN or PD at a clock edge can load a mixed state code.
     - high
     - The request and TX_EN each pass two flip-flops before the state register; PD's release
       passes two on the free-running clock.
     - ``sequencer`` bench (locked row sequencer_bench): seeded random PD and TX_EN at every
       phase, about 2800 changes within 0.1 ns of a clock edge, on the RTL and the gate netlist.
       ``make variants`` runs TX_EN falling 0.1 ns before, at and after a clock edge at
       slow_cold on transistors.
   * - L5
     - The plain AND clock gate fails its hold check and passes runt edges.
     - medium
     - Two sky130_fd_sc_hd__dlclkp in series, enabled from flip-flops: the first stops the clock
       in power-down, the second also while listening.
     - ``flow`` bench: both gates' enables are timed (setup slack at least 20.2 ns, hold at least
       0.58 ns) among the rows flow_setup_* and flow_hold_*; ``powerdown`` with the clock running.
   * - L6
     - With PD low during the supply ramp the flip-flops start anywhere, READY possibly high.
     - medium
     - PD high during power-up, stated in the datasheet. With PD low during the ramp the nine
       outputs stay unknown in the gate netlist for 100 cycles, and one PD pulse defines them.
     - ``sequencer`` bench's reset test on the gate netlist with the kit's power pins (locked
       row sequencer_reset).
   * - L7
     - The whole CI takes 52 minutes against 30, and one mismatch sample of the whole-circuit bench
       28 minutes.
     - high
     - The sequencer netlist carries junction areas and a wire load on every net, and the kit's
       well diodes of the switch and the buffer are their capacitance. Every bench that runs the
       sequencer caps the step at 1 ns with trtol=1, which gives the 0.2 ns figures at every
       corner with a third fewer iterations; without trtol=1 any cap above 0.2 ns let the
       counter gain or lose counts. The gain bench's open-loop sweep moved to the ``ota_gain``
       bench, and the drawn cells are simulated with their fingers merged. Those benches also
       select the KLU solver and vntol=1e-5, with the same time points and about 30% less time
       (0.69 of it in three runs each in turn), and the whole-circuit and gain-change runs end
       after six and five echo periods. Device bypass, Gear, a PWL clock, a 2 ns cap, clocks
       without corner points and a looser charge tolerance were tried and not kept (see the note
       on the whole-circuit time step).
     - The clean-clone CI run on f3078a8 took 29 minutes 16 seconds, but the second clock gate
       that the power-down row then needed added a quarter to the whole-circuit runs' iterations,
       and the runs on 4fb7618 and 9b43285 took 35 minutes 19 and 14 seconds. With KLU, the runs
       on e94a4ff and cdc9e05 took 30 minutes 37 seconds and 33 minutes 13 seconds, the second
       on a machine that ran the same runs 17% to 24% slower. The run on 3ac9019, after the
       drawn core's repairs, took 20 minutes 54 seconds. The whole-circuit bench alone at tt
       still takes more than 6 minutes (7 minutes 44 seconds on 3ac9019): listed as
       system_runtime.
   * - L8
     - No schematic carries wire loads, and the OTA's and the bias's well diodes are given in m2,
       so those wells have no capacitance.
     - medium
     - Every schematic cell carries estimated wire loads, one per long net, with their basis. The
       drawn OTA, capacitor bank and reset switch drop theirs. The OTA's and the bias's wells are
       their junction capacitance, because the kit's diode at its real area stops ngspice (see the
       note on the well diode). The T/R switch's and the buffer's wells followed, after their kit
       diodes stopped a whole-circuit run on the 5 V supply's current.
     - The extracted wiring of the drawn core against the estimates it replaced, in the table
       below.
   * - L9
     - The noise bench's transducer is 8.5 ohm in series with 2.5 nF, not the Butterworth-Van
       Dyke model.
     - low
     - The ``noise`` bench puts the whole model in series with the source. At tt and 0 C this
       moved the figure from 10.91 to 10.66 uVrms (with the 20 pF vcm trial in place).
     - ``noise`` bench.
   * - L10
     - The OTA's gain is 59.2 dB at slow_cold and 85 C against the 66 dB of the budget, and the
       reset switch steps the output by about 10 mV.
     - low
     - Longer mirror, cascodes at their replica's density and C_S at 42 units. On the extracted
       core the OTA's gain is 62.9 to 66.2 dB and the gain errors are -0.12 to +0.24 dB, at least
       0.26 dB inside their limits at every corner, 0 and 85 C. The reset step is 1.7 to 3.6 mV
       at the corners and in the ten mismatch samples (clean-clone CI run on cb36b6b).
     - ``gain`` bench at every corner, 0 and 85 C, with ``ota_dc_gain_db``; ``system`` bench's
       ``reset_step_mv``.
   * - L11
     - With PD high and the clock stopped during the supply ramp, the flip-flops start in any code
       and the macro draws about 3 mA.
     - high
     - PD resets the wake synchroniser, and wake resets every other flip-flop, so the register
       is in OFF as soon as PD rises; the request clears when TX_EN falls while asleep.
     - ``sequencer`` bench: arbitrary start codes with PD high and the clock stopped, and the
       reset test; ``powerdown`` bench with the clock stopped.
   * - L12
     - A gain code written in UNCLAMP is loaded on the edge that opens the reset.
     - high
     - The code is loaded only on edges of BIAS, TRANSMIT and RETURN, the last one nine cycles
       before the reset opens.
     - ``sequencer`` bench with G changed in every state; ``gain_change`` bench.
   * - L13
     - A TX_EN pulse between two clock edges releases the switch without RETURN or RELEASE.
     - medium
     - The request flip-flop holds every pulse until TRANSMIT clears it, so every pulse runs
       TRANSMIT, RETURN and RELEASE.
     - ``sequencer`` bench with TX_EN pulses shorter than a cycle in every state, and its
       planted fault (request stages kept through TRANSMIT).
   * - L14
     - Mismatch sample 6 runs hot (VCM 79 mV high, 40% more current) and takes 28 minutes through
       Newton failures; the flip-flops' internal nodes float.
     - medium
     - The bias core is 16 times wider at 160 uA, which halved the spread of VCM and current over
       the ten samples (see the note on vcm as an AC ground). Junction areas and wire loads on
       the sequencer's cells did not change sample 6's Newton failures, and the wider bias core
       brought it to the other samples' time.
     - The ten ``system`` samples print ``vcm_v`` and ``supply_ma``: 0.865 to 0.879 V and 4.53 to
       4.78 mA, each run 746 to 823 s of analysis, within 1.07 times their median, in the
       clean-clone CI run on cdc9e05. Project rows gain_32db_mismatch and output_dc_mismatch in
       the same samples.

Wire loads of the drawn core
----------------------------

Estimates are the wire-load capacitors that ``cells/ota.sch`` carried before the OTA was drawn
(commit 2b6d8e6). Extracted figures are the sum of every capacitor that Magic's extraction puts on
the net in ``build/pex/ota.spice`` (``make pex``, layout of commit 13e56e6), to any other net,
junctions excluded, since the devices carry those. The capacitor bank and the reset switch never
carried estimates: their extracted figures are given for the record.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14

   * - net
     - where it runs
     - estimate (fF)
     - extracted (fF)
   * - ota fa
     - folding node over MP1, M1 and MC1
     - 15
     - 306
   * - ota fb
     - folding node over MP2, M2 and MC2
     - 15
     - 305
   * - ota out
     - MC2, MN4, RZ and the feedback network
     - 20
     - 64
   * - ota xa
     - mirror gate line
     - 10
     - 84
   * - ota tail
     - pair sources to the tail device
     - 15, and 330 for the p-well junction
     - 439, of which about 100 is the deep-n-well p-well to vdd
   * - ota inn
     - pair gate to the capacitor bank
     - 10
     - 68
   * - cap_bank inn
     - summing node over the unit array
     - none
     - 1657, mostly the metal4 to metal3 overlap over each unit that the extraction counts
       as wiring (see signoff/pending, mim_extraction)
   * - cap_bank rx
     - input plates of the C_S units
     - none
     - 1344, the same overlap
   * - reset_pr inn
     - switch and pseudo-resistor to the summing node
     - none
     - 19
   * - reset_pr out
     - switch and pseudo-resistor to the OTA output
     - none
     - 17

The folding nodes carry twenty times their estimate, because the 900 um current sources and the
cascodes are spread across the cell's width; the OTA's phase margin at 20 dB on the drawn core
(73.1 to 76.1 degrees in ``signoff run signoff/preamp_core.toml``, clean-clone CI run on
cb36b6b) still leaves the limit far.


Drawn core
----------

The drawn core was read against its cells, layout scripts, extraction step, benches and
measurement scripts, with the switch's gate voltages taken from the whole-circuit waveforms, the
buffer loop's stand-in questioned, and the sequencer's RTL and gate netlist run against properties
of their own. D1 to D9 answer it. Figures marked CI are from the clean-clone run of ``.ci/run`` on
3ac9019 (20.9 minutes on 8 cores, both configurations SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - With the pair's gate at VDD5, the ring-down takes TX to -0.28 V and S to -0.13 V at
       fast_hot, so Ma saw 5.77 V from gate to TX and Mc 5.63 V from gate to S, against the kit's
       5.5 V. The level shifter's own latch PMOS saw 6.0 V when its node undershot on an input edge.
     - high
     - The shifter's 5 V side runs from a diode drop under VDD5, held by a 0.1 to 0.3 uA bleed that
       keeps it defined in power-down, so the gates sit 0.58 to 0.84 V under VDD5. Ma, Mb and Mc
       went from 680 to 750 um, which keeps their on-resistance at VDD5 = 4.5 V (2.79 ohm at tt,
       2.71 at ss and 0 C, 3.22 at tt and 85 C). The closing edge now takes 8 to 10 ns, and the
       bleeds add 0.58 uA in power-down at fast_hot (see the note on the switch's gate oxide).
     - Project row gate_oxide on the ``system`` bench: the largest gate-to-drain, gate-to-source or
       gate-to-body voltage of every thick-oxide device of the switch and both shifters over the
       whole run, each printed. Project rows powerdown_transmit_gate_oxide and
       powerdown_transmit_gate_oxide_stopped for a burst in power-down, where Mc's gate has been
       high since power-up. CI: 4.69, 4.07 and 5.01 V at tt, slow_cold and fast_hot on the system bench, 4.52, 4.06
       and 5.26 V for the burst in power-down.
   * - D2
     - A PD pulse in RETURN or just after TX_EN falls ran the wake-up's 12-cycle BIAS instead of
       RETURN, so rtz opened 14.3 cycles after the pair closed (13.6 for a burst in power-down).
     - medium
     - BIAS lasts RETURN's 24 cycles, because PD clears every flip-flop and no state that
       survives it can be defined at power-up. The reset opens 0.975 to 1.0 us after PD release
       instead of 0.675 to 0.7 us, 300 ns later (see the note on PD after a burst).
     - ``sequencer`` bench property (rtz opens at least 24 cycles after every closing), with
       directed cases; on the RTL before the fix it counted 136 failures. ``make variants`` runs a
       5 ns PD pulse 10 ns after TX_EN falls at slow_cold: rtz on 26.97 cycles, output 0.14 mV off
       1.5 us after the closing (recorded on ab29174), against 15.06 cycles and 1.12 mV with the
       old RTL in the same variant on a scratch copy.
   * - D3
     - The sequencer bench's reference model follows the RTL's structure, so it passed D2's failure
       and a clock-gate enable taken from the raw request.
     - medium
     - Seven properties of the outputs alone, each counted and printed, on the RTL and the gate
       netlist: sw_on low within 1 ns of TX_EN, closing only with rtz, clamp and rst high, RETURN
       and RELEASE times, rst after the clamp, g changing only in reset, and each clock gate's
       enable rising within 2 ns of a clock edge.
     - ``sequencer`` bench (locked row sequencer_bench). The raw-request enable is planted fault
       gate_enable_raw_request, caught by the enable property in signoff's fault check. CI: caught
       with 476 failures (the older fault request_stages_kept with 301).
   * - D4
     - Wake-up and recovery were counted while the reset held the output at its listening level,
       so a sequencer that held the reset for 2 us would have met both rows.
     - medium
     - Both figures now look at the output only once the reset is open: wake-up from PD release,
       recovery from the pair's closing, each to the first sample after which the output stays
       within its band with the reset open. The figure names are kept.
     - ``system`` bench (rows wakeup, recovery, recovery_mismatch) and the variants; tests with the
       output at its level while rst is high. CI: wake-up 1.0, 1.0 and 1.15 us at tt, slow_cold and fast_hot (0.225, 0.275 and 0.85 us in
       the CI run on cdc9e05, with a 12-cycle BIAS and the count taken while the reset held), recovery 0.83 us at every corner and 0.8326 to
       0.8328 us in the ten samples (0.010 to 0.108 us on cdc9e05). The wake-up stretch is missed at
       fast_hot and listed.
   * - D5
     - The buffer's loop was judged with 1.2 kohm of res_high_po standing in for the OTA.
     - medium
     - ``buffer_loop`` breaks the buffer's loop with the extracted core listening in its own loop
       behind the T/R switch and the transducer capacitance, at 32 and 20 dB, and gives the worse
       code's margin. The buffer needed no change.
     - ``buffer_loop`` bench (row buffer_stability) at every corner, 0 and 85 C: 62.9 to 64.1 degrees at tt, 64.1 to 65.0 at slow_cold and 62.1 to 63.5 at
       fast_hot in CI, against 56.7 to 63.6 with the stand-in. The
       32 dB code is the worse one everywhere.
   * - D6
     - The start-up bench had no bound on the final current, so a core stuck at zero current
       passed.
     - medium
     - The bench prints the core current after start-up.
     - Project row bias_reference on ``startup`` (at least 80 uA): 161.6, 120.9 and 241.2 uA at tt, slow_cold and
       fast_hot in CI. A throw-away copy
       with the start-up device's gate tied to ground read 1e-6 to 2.4e-4 uA and missed at every
       corner.
   * - D7
     - All 42 C_S units had their metal3 plate on inn, 378 fF to the substrate, so ground bounce
       reached the output through C_p / C_F.
     - medium
     - C_S's top plate on inn and its metal3 plate on rx, which the transducer holds. The C_F
       units keep their top plates on inn. The extracted inn to vss fell from 378 to 143 fF.
     - ``make pex`` before (7e2e4c6) and after; gain and noise rows at every corner (CI: noise
       9.42 uVrms at tt, from 9.51), DRC and LVS in ``signoff/preamp_core.toml``; the planted C_S fault rewritten
       for the new plates and still failing gain_32db.
   * - D8
     - The A-line records took the noise only from 0.5 to 15 MHz, but a 40 MS/s ADC folds all of
       the output noise into its samples.
     - medium
     - The records sample the model's output at 40 MS/s with its noise from 0.4 MHz to 1.6 GHz
       through each code's response, folded, and add a 10-bit ADC's quantisation noise over
       0.3 Vpp. Referred to the input that is 19.5 uVrms at 32 dB and 28.2 uVrms at 20 dB, and the
       echo SNR falls to 0 dB at 3.92 cm (32 dB) to 3.70 cm (20 dB), against 4.35 cm before.
     - ``make aline`` on d3623f3, recorded in ``doc/records/aline.md`` with the SNR at depth per
       code.
   * - D9
     - An echo far above the output range leaves the output about 7 mV off its level for
       microseconds.
     - low
     - Measured and stated in the datasheet. A 60 mV echo for 1 us at tt drives the OTA output
       from 0.07 to 1.64 V. The output is back within 20 mV 0.34 us after the echo, and stays
       6.5 mV low from 1 to 2 us after it. About 2.6 mV of that is vcm moved by 0.06 mV, about
       1.4 mV the transducer node, and the rest charge on the summing node. No design change was
       found that brings it within 5 mV (see the note on overload recovery).
     - ``overload`` bench in ``make variants`` at tt, recorded in ``doc/records/variants.md``.
   * - D10
     - Later reading: reset margin's pair state, wake-up's settled level and noise's source went
       unstated.
     - low
     - README, datasheet, crossings note now say: pair open, level 5 us after PD release, source in
       series with the transducer.
     - Wording only, nothing run.
