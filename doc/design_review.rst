.. ============================================================================
.. design_review.rst    design review findings and their coverage
.. ============================================================================

husreg design review
====================

1 Findings
----------

The plan was reviewed before design by reviewers who worked concrete cases
through it by hand. A second review of the plan added cases 11 and 12, and a
review of the parts added while building added cases 13 to 19, whose failing
cases were run on the netlists of that time. Drawing the layouts added cases
20 to 22, and the model case 23. The review of the transient path and the
two modes added cases 24 to 31, of which 25 to 27 concern the light-load
range and wait for it, and the return of the supply cases 32 and 33. The table keeps each finding with the case that fails, its severity, the fix in
the design, and the test or run that covers it. Figures come from the
schematic sign-off run ``signoff run signoff/husreg.toml`` at five corners
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A Miller capacitor fed from VOUT into the EA's mirror input makes a
       local loop with three high-impedance nodes that oscillates at 0 mA and
       20 mA. An EA with its own internal Miller capacitor, or nested Miller
       with the pass device as third stage, has closed-loop poles in or near
       the right half-plane at no load.
     - blocking
     - Cm (8 pF) spans the pass device from the gate to VOUT and the gate is
       the EA's only high-impedance node. The crossover is β·Gm/(2π·Cm), about
       0.35 MHz at no load, and the divider's 30 µA is the minimum load.
     - Rows phase_margin (worst 54.7°) and stability_all_loops (worst 59.8°)
       at 0 and 20 mA, 1.6 and 1.95 V, every corner. Hand pole analysis in
       the EA's design note, section 4.
   * - 2
     - The gate-pole rule R·C < 1/(2π·2.5·f_u) needs 80 µA or more in stage 2
       and would still leave finding 1 unstable.
     - serious
     - Rule dropped. The gate is the dominant node and stage 2 runs at 3 µA
       each side at no load.
     - Covered by the rows of finding 1.
   * - 3
     - A loop bench broken at the pass gate measures the local and correction
       loops as well, so its margin and crossover are not the main loop's.
     - serious
     - The main loop is broken by Tian's method between the divider tap and
       the EA's (+) input, with the CA on the divider side. The gate break is
       a separate figure for all loops together.
     - Loop bench figures pm_deg, crossover_hz and pm_gate_deg; the bench's
       own tests on known loops (tests/run.tcl).
   * - 4
     - A correction loop at 10 kHz needs 117 pF to 587 pF at the CA output
       and about 200 µs of slewing at start-up.
     - serious
     - The CA's output current is divided by four in its cascode mirrors, so
       29 pF sets a crossover of 20 kHz to 26 kHz.
     - Rows startup_settle (worst 21.9 µs) and ref_step_overshoot (0%). The
       CA's block bench, section 6 of its note.
   * - 5
     - The CA winds up while VIN is too low to regulate, and VOUT peaks near
       1.50 V when regulation begins. The same happens on recovery from
       dropout.
     - serious
     - Window clamp of about −50 mV and +20 mV around VREF in the CA, held
       for every input from 1.2 V. Start-up
       rows run at 10 µs and 1 ms ramps. On power-up VREFV starts at 0 V and
       the clamp raises it at a limited slew, which acts as a soft start.
     - Rows startup_peak (worst 1410.2 mV), startup_settle and
       function_corners at both ramps. The dropout-recovery run is the pair
       of own rows of case 11, met after the clamp was redrawn to hold from
       1.2 V input.
   * - 6
     - When Newton, gmin and source stepping fail, ngspice takes a 10 µs
       transient as the operating point, and the figures describe a state in
       which the correction loop has not settled.
     - serious
     - ``optran 1 1 1 0 0 0`` in the sign-off configuration and in every
       deck's control block. The regulation bench also prints vfb_error_mv.
     - Test regulation_no_solution: a deck with no DC solution fails, and the
       same deck without its optran line prints a wrong value.
   * - 7
     - A model with the pass device linearised at one current cannot carry
       the load-step family, because gm_pass changes by about 300 times
       between 0 and 20 mA and nothing limits the gate slew.
     - serious
     - The model takes a fitted I(VSG, VSD) of the pass device from a DC
       sweep of husreg_pass at each corner (about 5 % rms from leakage into
       dropout), moves the EA's gm and current limits with the pass current
       as the replica tail does, and limits both amplifiers' output currents.
     - Model bench of ``signoff run signoff/husreg.toml``: the 2 mA to 20 mA
       undershoot is 37.4 mV to 57.3 mV in the model against 38.9 mV to
       61.6 mV in the transistors, within 2.4 mV at every corner. The
       model's tests fit a known pass device and refuse broken parameter
       files.
   * - 8
     - With 8 mV·µm assumed for the lvt pair and a 0.35 µm divider, the
       mismatch budget was too low by a factor of about two.
     - minor
     - CA pair 50/4 µm (200 µm² per device), divider halves of 2,360 µm² at
       5.73 µm width.
     - Row vout_mismatch, 30 seeds at slow_cold: 1393.7 mV to 1405.6 mV.
   * - 9
     - A pass array of hundreds of instances adds internal nodes to every
       transient, because the kit sets rbodymod = 1.
     - minor
     - Eight pass instances of 40 fingers each.
     - CI time in the README.
   * - 10
     - The no-load output pole was put near 100 kHz; with 10 µA in the
       divider it lies near 14 kHz.
     - minor
     - Corrected. With 30 µA in the divider it lies near 50 kHz and the
       compensation does not rely on it.
     - Covered by the rows of finding 1.
   * - 11
     - With the reference already up, the EA holds the gate near 0 V while
       VIN is below the target, reverses only at VOUT of about 1.46 V and
       must then slew the gate by about 1 V, so VOUT follows VIN past the
       limit. In the start-up bench from zero the clamp's soft start hides
       it, but recovery from dropout at 1.3 V shows it: 1.68 V to 1.73 V
       peak at no load without a fix (exploratory block runs, not kept).
     - serious
     - The 10 µs start-up bench settles VREF and IBIAS by VIN = 1.0 V. An
       overshoot comparator in the EA pulled the gate up when VFB exceeded
       VREF by about 8 mV (replaced since by the stage-1 excess of case 13),
       and a dropout detector holds VREFV at the bottom of the
       window in dropout, so the EA leaves dropout aiming at about 1.30 V.
       The peak is 1399 mV to 1460 mV, at the cost of dropout voltage
       (130 mV worst against 200 mV).
     - Own rows recovery_peak (worst 1460.3 mV) and recovery_settle (worst
       13.5 µs), startup bench from 1.3 V.
   * - 12
     - A fixed Gm with Cm to VOUT gives about 10 dB of PSRR at 100 kHz and
       about 110 mV of undershoot for the 2 mA to 20 mA step. The transistor
       figures before the fix were 11 dB (loop and PSRR benches at typical)
       and 87 mV to 104 mV (an exploratory load-step deck, not kept).
     - serious (stretch rows)
     - A replica of the pass device adds up to about 32 µA to the EA's tail,
       so the crossover rises to about 1 MHz at 20 mA and stays near
       0.35 MHz at no load.
     - Own stretch rows undershoot_schematic (39 mV to 62 mV, met) and
       psrr_100k_schematic (21.2 dB to 24.0 dB, below 30 dB, listed); the
       model's stretch rows are not built yet.
   * - 13
     - A 20 mA to 0 load release with a 1 µs edge: the overshoot comparator
       drove the gate to VIN, Cm held the trip and the pass device turned
       off. Steps testbench before the fix: 1477.1 mV peak and 1191.7 mV dip
       at typical, a limit cycle between 1091.6 mV and 1486.7 mV still
       running at the end at slow_cold (schematic).
     - blocking
     - Comparator removed. An excess of the EA's stage-1 currents past a 1.25
       ratio and a 0.5 µA dead zone drives a sink from VOUT and a pull-up
       boost in proportion, and freezes the correction amplifier through
       RUN. Nothing drives the pass gate but the EA's output (EA note,
       section 1).
     - Own steps rows at every corner, run: release 1446.5 mV to 1466.5 mV
       high and 1387.9 mV lowest, upward input step 1468.7 mV high and
       1387.2 mV lowest, settling within 3.6 µs, late range 0.001 mV at
       most. Over 30 seeds the release reaches 1513.3 mV and 1380.4 mV on
       the schematic, 1496.2 mV and 1381.0 mV with the bias, CA and divider
       extracted (listed in signoff/pending).
   * - 14
     - Under mismatch the comparator's linear region joined the main loop:
       pm_deg 14.2° at fast_cold over 30 seeds at no load.
     - blocking
     - The comparator is gone. Its successor is off in regulation by a ratio
       of the EA's own currents, but that ratio's spread (about 10 %, 1σ)
       leaves only 2.8σ to 3.3σ, not 6σ, at 1.95 V and no load (measured
       by a test current into the excess node over 30 seeds).
     - Own row phase_margin_mismatch, 30 seeds at every corner, run: 37.3°
       in 1 of 300 runs on the schematic, at least 52.7° in all 300 with
       the bias, CA and divider extracted (other draws). The 6σ rule stays
       listed in signoff/pending; the attempts are in the notes on design
       failures.
   * - 15
     - A mismatch row that is an operating point cannot show a limit cycle.
     - serious
     - Mismatch runs of the switching parts are transients judged on their
       highest and lowest output and late range.
     - Own rows release_high_mismatch, release_low_mismatch,
       release_late_range_mismatch and recovery_peak_mismatch, 30 seeds at
       every corner, run. Late range 0.001 mV at most.
   * - 16
     - Crossings thin the margins: phase margin 46.2° at fs, 1.95 V, 85 °C;
       line regulation 1.25 mV at sf, 1.6 V, −40 °C; recovery peak
       1468.3 mV at fs, 1.95 V, 85 °C.
     - serious
     - Runs at the six crossings on the present netlists.
     - The crossings note (husreg crossings), run once outside CI.
   * - 17
     - The comparator's input sat on the VREF pin and kicked about 20 fC
       back into it when tripping (estimate, not run).
     - minor
     - The comparator was removed, and the EA no longer has a VREF port.
       Nothing that switches is connected to VREF.
     - The port list of husreg_ea, which has no VREF pin.
   * - 18
     - The EA's stage-2 mirrors add offset that was not budgeted, and
       VREFV − VREF was never printed.
     - minor
     - Stage-1 loads and stage-2 mirrors of 8/2 µm (pfet 8/1 µm). The
       regulation testbench prints vrefv_error_mv.
     - Own rows vrefv_window_high and vrefv_window_low, 30 seeds at every
       corner at 1.6 V and 20 mA, run: −16.2 mV to +5.7 mV against about
       −50 mV and +20 mV. Measurement test regulation_source.
   * - 19
     - A 10 mV reference down-step at no load was expected to trip the
       comparator; run, it did not.
     - wrong
     - None.
     - None.
   * - 20
     - The block testbenches of the drawn divider and CA instantiated the
       undrawn bias block and amplifiers, so their rows could not be judged
       on extracted netlists.
     - minor
     - husreg_bias drawn as well. The inputs a block drives are kit devices
       of the same type and size at their regulation bias.
     - Rows div_ratio_error, ca_offset and bias_pbias_unit, each in its
       block's own configuration, at every corner.
   * - 21
     - The CA's input offset under mismatch, with the drawn bias block, was
       expected within the 1.15 mV (1σ) of the error budget; run, it is
       1.60 mV at slow_cold.
     - minor
     - None yet. The regulator's 30-seed output row keeps its margin.
     - Row ca_offset, 30 seeds at every corner, limit ±5 mV. Rows
       vout_mismatch and vrefv_window_high and _low of the regulator.
   * - 22
     - Magic extracts 79 fF on each MIM unit's edges in addition to the
       device, 1.27 pF on OUT, 4.7 % of the CA's 29.2 pF.
     - minor
     - None. The crossover falls by about 1 kHz (estimate) and stays inside
       15 kHz to 30 kHz.
     - Every regulator row runs on the extracted CA.
   * - 23
     - PSRR at 1 kHz lies near a notch where the CA's supply current cancels
       the current that moves VREFV, so a 1 % error in the EA's supply
       admittance moves the model's figure by about 2 dB. Taken at balanced
       inputs and from the gate alone, the model missed by up to 7.9 dB.
     - serious
     - Block admittances at the input of zero output current, the dropout
       detector's response to the gate and to VIN with the pole of its mirror
       node, and VIN's coupling onto VREF and VFB, all from block runs
       (design failure notes 25 and 26).
     - Row model_psrr_agreement: 0.02 dB to 1.01 dB over the five corners.

   * - 24
     - A path that senses VOUT through Cc with a current gain K into the gate
       adds K·Cc to Cm. The 20 µA and 50 µA it must deliver at 0.2 V/µs need
       100 pF to 250 pF of K·Cc, which would pull the no-load crossover from
       about 374 kHz down onto the correction loop. An upward action that
       pulls the gate would slow every intended rise.
     - blocking
     - The transient path is class B with a dead zone on the slope: at rest
       its output devices carry no current, and only beyond the dead zone do
       they pull the gate down (fall path) or sink VOUT (rise path). The
       upward action is a sink from VOUT. The stage-1 excess is removed.
     - Loop bench with the path in and with its coupling opened
       (pm_deg against pm_open_deg, crossover_hz against crossover_open_hz),
       rows phase_margin and phase_margin_mismatch; refstep at 0 mA
       (ref_step_overshoot). Wake-up at 0 mA and 20 mA, rows wakeup_peak
       and wakeup_settle at five corners and over 30 seeds at two (at most
       1442.1 mV and 32.0 µs): the sink did fight the wake-up until the rise
       path was held while husreg wakes (design failure note 36).
   * - 25
     - Light-load range at no load: the output pole at 60 kHz to 120 kHz
       against a crossover near 140 kHz gives 18° to 35°.
     - blocking
     - Waits for the light-load range (the EA's tail in that range set from
       the ratio of crossover to output pole).
     - None yet; listed with the light-load range.
   * - 26
     - A tenfold divider puts a pole of 1.0 MHz to 1.9 MHz at VFB.
     - serious
     - Waits for the light-load range (MIM across both halves of the
       divider).
     - None yet; listed with the light-load range.
   * - 27
     - The light-load quiescent budget left out the 5 µA bias reference.
     - serious
     - Waits for the light-load range (budget of 6.9 µA beside the reference
       and the divider).
     - None yet; listed with the light-load range.
   * - 28
     - Mode rows over 30 seeds at five corners would take CI past 40
       minutes.
     - serious
     - Wake-up runs start from an operating point with EN low and take
       about 5 core-seconds. The rows over 30 seeds run at the two worst
       corners, which ``make wakeup-corners`` finds from all five and
       records in signoff/wakeup_corners.txt (slow_cold and slow_hot). The
       EN events (pulse and fall) run at five corners without seeds.
     - CI wall time in the README (2069 s on 8 cores, of which 443 s are
       the planted faults, over the budget on a slower machine than the
       1336 s run; listed in signoff/pending);
       rows wakeup_peak_mismatch and wakeup_settle_mismatch.
   * - 29
     - A 0 to 20 mA step from no load dipped to 1063 mV at slow_hot, set in
       the first 100 ns while the load is still a fraction of a milliampere.
     - serious
     - The fall path pulls the gate down within tens of nanoseconds of the
       fall, with a bounded charge. The minimum load was tried as a second
       lever and not taken (the EA's design note).
     - Row load_step_low, still a stretch row: 1269.1 mV at slow_hot against
       1320 mV, listed with its attempts. Row line_down_low is met (1340.6 mV
       at worst) and binding.
   * - 30
     - PSRR at 1 kHz lies next to a notch and overstates the rejection across
       the band, and the model's agreement is judged where the curve is
       steepest.
     - minor
     - The PSRR bench prints the least rejection from 10 Hz to 1 kHz and the
       rejection at 10 kHz. The model bench prints its error at 300 Hz and
       3 kHz beside the one at 1 kHz.
     - Row psrr_band (≥ 46 dB); model bench figures psrr_error_300_db and
       psrr_error_3k_db.
   * - 31
     - The datasheet quoted a 30-seed phase margin from the draw with three
       blocks extracted, while the draw with every block a schematic gave
       37.3°.
     - minor
     - A figure over seeds that differs between draws is quoted at its worse
       draw with the other beside it. The cause, the stage-1 excess, is
       removed.
     - Datasheet, section 6; the recorded schematic draw in the EA's design
       note.
   * - 32
     - EN tied to VIN: a supply interruption left the delay node charged;
       HOLD rose late in the return and the restart peaked at 1646 mV.
     - serious
     - CD referred to VIN; a supply ramp resets the delay.
     - Rows restart_*; failure note 43.
   * - 33
     - EN tied to VIN: an interruption to 0.1 V to 0.3 V left VREFV charged;
       the restart peaked at 1526 mV.
     - minor
     - The input's rise empties VREFV and resets the delay before HOLD
       rises.
     - Rows restart_residual_*; failure note 44.

2 Sound parts
-------------

The reviewers also checked, and found sound, the polarity of both loops, the
input pairs' headroom at slow_cold with pfet_01v8_lvt, the folded-cascode
output range, PSRR at 1 kHz once the loop is stable, the dropout margin of the
pass sizing and the CI time.
