.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the channel plan and their cover
.. ----------------------------------------------------------------------------

Design review of the channel plan
=================================

The plan was reviewed before any circuit existed, after the first landing,
again after the channel landing, and once more after the corners landing,
when the peak detector was changed to its current-mode form. The table
below holds each finding with the failing case, its severity, the change
made in the plan or the circuit, and the bench or run that covers it. Cases
R1 to R4 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A complex pair at Q = 0.65 with a short real pole undershoots about
       1.3 % after a pulse, at every corner.
     - high
     - Real pole of 0.27 us, f0 near 0.66 MHz, Q at most 0.6, Q checked with
       the real OTA.
     - recovery bench, undershoot_pct at every corner
   * - 2
     - The gain was not centred, so the cmim corner pushed ff_hot above
       86.25 mV/fC.
     - high
     - Gain centred near 75 mV/fC from the final poles.
     - linearity bench, gain_mv_fc at ss_cold and ff_hot
   * - 3
     - With enable tied high the logic starts unknown, and the settle count
       ends while the supply is still low.
     - high
     - bias_ok from the bias block holds the logic in reset, through a
       synchroniser.
     - channel bench with enable high through the ramp; startup bench
   * - 4
     - Leakage through Rf1 gives a pedestal of about 60 mV per nA at vsh.
     - high
     - A 20 Ir sink at the shaper input; amplitudes referred to the measured
       baseline.
     - channel bench (held referred to the empty reset); leakage run at
       10 pA to 1 nA in the crossing record (55 mV pedestal at 1 nA, the
       front end stops at 10 pA)
   * - 5
     - A peak detector reset to ground overshoots through the buffer at
       release.
     - high
     - The reset ends with Ch on vsh and the loop at its rest current.
     - peak detector bench, rest_error_mv; channel bench empty-reset check
   * - 6
     - The 5 pF buffer inside the tracking loop leaves about 10 % of full scale
       of tracking error.
     - medium
     - Loop closed on Ch, buffer outside it.
     - loops bench, pm_peak_deg and pm_buffer_deg; linearity bench
   * - 7
     - The trim range left out the pole OTA offset and the pedestal, and a
       plain search leaves up to one LSB.
     - medium
     - LSB 2 mV, range +/-31 mV, half-LSB DAC offset.
     - trim bench, error_mv and untrimmed_mv over 20 samples, end codes
   * - 8
     - At ss, 0 C, 1.08 V with best-case cmim the 4 fC peak runs past the
       PMOS input range.
     - medium
     - vbl lowered to 0.15 V.
     - crossing record, shaper bench at ss, 0 C, 1.08 V with bcs passives
       (84.1 mV/fC, INL 0.04 %)
   * - 9
     - A small C2 makes the filter resistors add 60 to 100 e-.
     - medium
     - C2 of 0.4 pF and a low filter impedance.
     - noise bench, enc_e with the filter resistor share
   * - 10
     - A minimum-size reset device leaks the whole droop budget at ff_hot.
     - low
     - Long-channel switches on Ch.
     - peak detector bench, peak_droop_mv; the latch cell drooped 0.6 to
       3.3 mV/us, and the current-mode cell (finding 27) droops 0.14 to
       0.21 mV in 2 us at the three corners (schematic)
   * - 11
     - The tracker is cut off at rest, so small peaks are held far too low.
     - high
     - The tracker rests at a sink current, so a pulse meets a live loop.
     - peak detector bench (0.25 fC error); channel bench
   * - 12
     - bias_ok rose before the references settled and the vcm filter bypass
       opened early.
     - high
     - bias_ok after a delay longer than the settling, vcm precharged by a
       follower until then.
     - startup bench, start_us and the bias_ok margin at every corner
   * - 13
     - The start-up bench had no figure at ss_cold and found 90 % of the
       supply as a fixed voltage.
     - medium
     - Time counted from the end of the ramp, 90 % taken from the final
       supply.
     - startup bench at every corner
   * - 14
     - A constant sink small enough for the droop makes the rest loop too
       slow.
     - high
     - Rest current switched off after the peak; strong reset path.
     - loops bench; the latch cell gave 47, -4.5 and 107 deg at tt at rest,
       full slope and reset, and was replaced (finding 27); peak detector
       bench
   * - 15
     - The vref2 divider on the filtered vcm sags it by 0.2 V.
     - high
     - The divider and the pole stage use the buffered vcmb.
     - noise bench (bias share); trim bench
   * - 16
     - A clocked 1 ms slow-ramp run costs 40 to 80 CPU minutes.
     - medium
     - The clock runs only from shortly before enable.
     - slowramp bench; its CPU time at tt (2 min 15 s) is in the README
   * - 17
     - Counting calibration from 90 % of a 1 ms ramp makes 300 cycles
       impossible.
     - medium
     - Power-up counted from the end of a slow ramp, where enable rises.
     - slowramp bench, cal_cycles at every corner (163.5 cycles at tt,
       ss_cold and ff_hot, schematic, signoff sim)
   * - 18
     - Ir moved by -33 % to +43 % over the corners with the first bias.
     - low
     - New sink reference; the startup bench (schematic) printed Ir of 100 to
       102 pA at tt, ss_cold and ff_hot.
     - startup bench, ir_pa at every corner
   * - 19
     - Above its zero the Miller amplifier of the peak loop is a flat gain of
       8 to 13, so the crossover at 1.3 uA reaches 7 to 12 MHz and the margin
       falls to -4.5 and -12.7 deg.
     - high
     - A tracking loop rebuilt to the revised plan (flat gain near 4, 220
       kohm degeneration, crossover near 2 MHz at 1.3 uA) reached 76 to 77
       deg at every corner but failed the whole channel at tt. The latch
       loop was then replaced by the current-mode cell of finding 27.
     - loops bench, pm_peak_deg at every corner (see 32)
   * - 20
     - A rest current of a few hundred nA loses a growing share of small
       peaks before the latch trips, the trip point moves with temperature,
       and the sink leaks in hold.
     - high
     - Rest current near 60 nA, trip on an absolute drop of 6.25 nA through
       a degenerated replica, every device on Ch reverse-biased in hold, in
       the rebuilt cell, which was not adopted. The current-mode cell of
       finding 27 has no rest current into Ch and no latch.
     - peak bench: peak_error_mv, peak_rest_mv, peak_droop_mv at every corner
       (met with the current-mode cell, see 27)
   * - 21
     - With a PTAT vout_ref the CSA rests at 0.635 V at ff, 70 C, 1.08 V, the
       pole-zero ratio falls to 12.3 and recovery misses; the 4 fC top sits
       above the ceiling that the high clamp sets.
     - medium
     - The high clamp is cut after the start phase, so no pulse reaches
       it (ratio 19.42 to 19.50). The flat bias, which slowed the CSA
       power-up at ff_hot to 57.6 us, is not adopted.
     - csa bench and recovery bench in the crossing record; recovery_low_hot
       and undershoot_low_hot at every corner
   * - 22
     - A settle count long enough for ss_cold puts the channel bench's first
       reset and charges inside the search, and a drift window to the end of
       the run catches the 4 fC tail.
     - medium
     - Channel schedule after 300 cycles (first peak reset at 31 us, charges
       from 37 us, a 60 us run); baseline_drift_mv from the first search
       decision to the first charge, on vsh averaged over 0.5 us.
     - channel bench, baseline_drift_mv at every corner (5.55 mV at tt and
       4.94 mV at ss_cold from the peak resets, listed as pending; 0.14 and
       0.49 mV up to the first peak reset)
   * - 23
     - One gate line for Mr and the Mz copies shorts vgr to vgf; ideal wire
       loads fail LVS; a layout key on the wrapper drops the start phase.
     - medium
     - Mr in the Mf/Mz row with a cut gate and its own n-well; the drawn leaf
       csa_core holds no ideal element; the start phase is the schematic leaf
       csa_start; the layout key sits on csa_core.
     - ``signoff run signoff/csa.toml``: drc and lvs pass, and the planted
       fault with Mr's gate on vgf is caught by lvs
   * - 24
     - In the channel at tt held overshoots the vsh peak, droops about 10 mV
       in 3 us, wanders after a reset release, and does not follow a higher
       second pulse before the next reset.
     - high
     - Covered by 19 and 20; the peak bench carries a 2 fC pulse 3 us after
       a 1 fC pulse with no reset between.
     - peak bench; the second pulse was not followed by the latch cell or
       its rebuild, and is followed within 0.74 to 1.14 mV by the
       current-mode cell (schematic); channel bench
   * - 25
     - ``make channel`` on a fresh clone with an empty HOME failed in the
       plot script, because only CI built the Python environment.
     - medium
     - Every make target that runs Python builds build/venv from
       requirements.txt and puts it first on PATH.
     - a fresh-clone run of both README commands
   * - 26
     - The noise and recovery benches reached their operating point only
       through the transient start, so .noise may linearise an unsettled
       point.
     - medium
     - Both benches print op_drift_mv, the drift of the CSA output, vgf and
       ir over the 10 us after the operating point, as project rows with a
       3 mV limit.
     - noise and recovery benches at every corner (recovery 0.0002 mV at tt
       and 0.017 mV at ss_cold, schematic)
   * - 27
     - The latch-based peak detector at the corners held 1 and 2 fC 16 to
       20 % low at ss_cold, and at ff_hot left held 7.1 mV high after the
       empty reset and held 0.25 fC as 9.0 mV. Its rest sink, found latch,
       presets and blanking each mended one case and opened another.
     - high
     - Classical current-mode cell: a one-stage PMOS-input amplifier into a
       small NMOS diode, mirrored onto a PMOS diode node fed with Ib + dI,
       and a tracker onto Ch = 2 pF. The loop is one integrator whose
       crossover does not follow the tracking current, and the cell has no
       rest current into Ch, latch or preset.
     - peak bench, schematic: peak_error_mv 1.72, 2.57 and 1.71 mV at tt,
       ss_cold and ff_hot; channel bench at every corner on the extracted
       CSA (CI run)
   * - 28
     - The peak reset cleared Ch into vsh through 70 kohm, kicked vsh by -18
       to +32 mV and set baseline_drift at 5.55 mV at tt and 11.9 mV at
       ff_hot.
     - high
     - Ch is cleared to vss through a stacked switch with the tracker gate
       held at vdd. The buffer and the current sources of the cell take
       their gates from local diodes, because their swing at a reset moved
       the shared vbp line and vsh by up to 5 mV.
     - channel bench, baseline_drift_mv at every corner (0.14, 0.16 and
       0.10 mV at tt, ss_cold and ff_hot on the schematic core; the
       extracted figures are in the README)
   * - 29
     - At rest the amplifier output sits on a diode at zero current, and the
       current lost by its mirror flows into the tracker, so held sits about
       5 mV above the vsh rest at ff_hot.
     - high
     - A standing Ib of about 0.16 uA in the NMOS diode, Ib + dI into the
       PMOS diode node, and a cascoded copy that matches the diode within
       2.5 %.
     - peak bench, peak_rest_mv 0.38, 0.68 and 0.07 mV at tt, ss_cold and
       ff_hot (schematic)
   * - 30
     - After the peak nothing pulls the tracker gate to vdd, so held keeps
       rising as the diode current decays.
     - high
     - The excess dI (about 10 nA) pulls the gate to vdd within about 0.1 us
       of the peak. The tracker source sits 60 to 90 mV below vdd, so the
       tracker has a reverse Vgs in hold. Ch is 2 pF.
     - peak bench, peak_droop_mv 0.18, 0.21 and 0.14 mV at tt, ss_cold and
       ff_hot (schematic)
   * - 31
     - In hold the common source follows vsh down and the hold-side input
       couples it into Ch, 7 to 9 mV at 4 fC with a 10 um device and its
       well on the tail.
     - high
     - Input wells on vdd and a 3/0.15 um pair, so the hold-side gate is
       1.4 fF (0.07 % of Ch). The coupling, about 0.08 mV, is counted in the
       droop budget.
     - peak bench, peak_error_mv at 4 fC and peak_droop_mv
   * - 32
     - Mirror poles at small currents sit near the crossover, and a margin
       read at 0.1 and 1.3 uA would miss the 20 nA case.
     - medium
     - Ib holds the NMOS pole near 35 MHz, and the PMOS diode node is about
       5.5 fF. The margin is read at 20 nA, 50 nA and 2.6 uA of bench sink
       on Ch.
     - loops bench, schematic: pm_peak_deg 63.6, 67.8 and 68.8 deg at tt,
       ss_cold and ff_hot (worst at 20 nA)
   * - 33
     - The noise, recovery, mismatch and leakage benches tied the peak reset
       low, and with the new cell Ch has no strong DC path at rest.
     - low
     - Those benches and the front-end decks of the loops bench hold the
       peak reset high through the operating point. The transient benches
       release it at 5 us.
     - noise and recovery benches, op_drift_mv at every corner; loops bench
   * - 34
     - No user document named the input charge polarity, the reference
       levels or the enable rule on a slow supply ramp.
     - low
     - Section 1.1 of the README states all three.
     - document only, no run
   * - 35
     - cal fell as cal_done rose, so the comparator delay passed as a flag
       with no charge (10.6 ns at tt).
     - low
     - cal falls two cycles before cal_done.
     - channel bench fails any flag edge with no charge (none at tt,
       ss_cold, ff_hot); Icarus case test
   * - 36
     - The vcmb buffer rang near 9 MHz, 19 to 30 deg of margin at the
       corners.
     - high
     - Nulling resistor 10 to 41 kohm, zero in the left half-plane. Miller
       capacitor 0.49 to 0.94 pF.
     - loops bench, pm_vcmb_deg at every corner; kick deck
   * - 37
     - At 1.08 V and 70 C the high clamp took part of a 4 fC pulse (4.99 %
       undershoot), and the replica loop ran away after power-up.
     - high
     - Clamp cut after the start phase, floor XMq on vgr.
     - recovery_low_hot, undershoot_low_hot, early rows; csa_startup bench
   * - R1
     - A weak peak reset leaves a large peak on Ch, and rising charges hide
       it.
     - high
     - Strong clear switch for the whole reset; minimum reset width 1 us;
       1 fC after 4 fC in the channel bench.
     - channel bench; linearity bench takes its charges out of order
   * - R2
     - The pole-zero cancellation rests on the Mz to Mf match, and no
       mismatch run covers it.
     - high
     - Mf and Mz sized for an estimated threshold sigma of 0.52 mV; eight
       seeds of the CSA bench at tt gave a 3-sigma Mz/Mf ratio error of
       2.7 %.
     - mismatch bench, 20 fixed-seed samples at tt (schematic, CI run):
       worst undershoot 0.23 %, recovery 0.93 %, INL 0.27 %; on the
       extracted core 0.29 %, 0.52 % and 0.21 % (scratch run)
   * - R3
     - The noise budget left out vcm.
     - high
     - Bias block in the noise bench, with its own share.
     - noise bench, enc_bias_e
   * - R4
     - With a slow ramp the trim is found below the supply range.
     - medium
     - Enable tied high only for ramps ending before the settle count ends.
     - slowramp bench, error_mv and trim code after a 1 ms ramp at every
       corner (1.19 mV at tt, 1.28 mV at ff_hot with 1.32 V, schematic,
       signoff sim)
