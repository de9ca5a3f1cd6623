Design review: second round
===========================

The second review of the plan worked two cases through it by reading the plan and the
specification; nothing was simulated for them. Both held for the plan. The first round's
findings and the test or run that answers each are in the project's review table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - 1
     - The dead zone drops a sample when either |a| or |b| is under VREF. Woken from idle
       with the kept integrator within 2 ppm and u at 0 or 90 degrees (45 degrees from lock),
       b or a sits near zero, so nearly every sample is dropped, the FD sees no quadrant
       change, and the phase drifts only 3.6 degrees a microsecond: re-lock misses 2 us.
       About 11 % of starting phases lie within 5 degrees of such a spot, and a re-lock
       bench that starts from a few phases passes.
     - binding row (re-lock)
     - For the PD, drop a sample only when both |a| and |b| are under VREF; the FD keeps the
       stricter rule. The lane's PD balance already follows the PD rule. The decoder and the
       model that apply it are not built yet.
     - Re-lock row taken as the worst over starting phases spanning 180 degrees, on the
       model (pending: relock-phases).
   * - 2
     - Bands 4 % apart and ten DAC bits at 60 ppm or less leave at most 1.1 % between a lock
       made mid-overlap at 27 C and the end of the DAC. Warming to 105 C slows the
       resistor-loaded ring by about as much as rppd rises, the DAC runs out and lock is
       lost; kept codes fail the same way after idle. Every row runs at one temperature.
     - binding rows (lock, PRBS)
     - The DAC now has 12 bits: each band's range (16 to 19 % at tt) covers 1.3 band steps
       plus the measured drift at fixed codes from 27 C to 105 C and to -40 C (up to -4.7 %
       and +3.5 % in the top band) and 0.4 % of supply, with LSB at most 52 ppm. The logic's
       choice of the most centred band and a model run that drifts while locked are not
       built yet.
     - Bench ``vco`` (range per band, LSB, overlap at four corners, schematic); the drift
       run while locked on the model (pending: drift-lock).
