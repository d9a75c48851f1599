Whole macro on further input sets
=================================

Written by `make adc-inputs` (benches/adc_inputs.py) on 2026-12-21 from
`signoff sim signoff/ikatrimadc.toml adc --corner typical,slow_cold,fast_hot --at
input_set=1,2,3 -j 3`, three runs side by side of four parts each, with the drawn
core's and SAR DAC's extractions and the other cells' schematics. Set 1 holds four inputs
within 3.5 mV of the sub-ADC thresholds, set 2 inputs beside the thresholds and on the
SAR's major carries, and set 3 inputs within 0.3 mV of the SAR's further carries (S = 64,
192, 288, 320 and 448) under every sub-ADC decision. Errors are in LSB' (1.042 mV at
VIN), and the time is the wall time of a run. A run that stopped reads 'stopped', with
the part that stopped and the simulator's message.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - largest code error (LSB')
     - at VIN (V), mode
     - time (min)
   * - 1
     - typical
     - 0.640
     - -0.4613, A
     - 8.9
   * - 1
     - slow_cold
     - 0.641
     - -0.1279, B
     - 9.7
   * - 1
     - fast_hot
     - stopped
     - part 1: Timestep too small; time = 9.42454e-06, timestep = 1.875e-20: cause unrecorded.
     - 8.2
   * - 2
     - typical
     - stopped
     - part 0: Timestep too small; time = 3.93386e-06, timestep = 1.875e-20: cause unrecorded.
     - 9.0
   * - 2
     - slow_cold
     - 0.365
     - +0.0009, A
     - 9.2
   * - 2
     - fast_hot
     - 0.365
     - +0.0009, A
     - 8.1
   * - 3
     - typical
     - 0.592
     - -0.4498, A
     - 8.9
   * - 3
     - slow_cold
     - 0.571
     - -0.4498, A
     - 9.3
   * - 3
     - fast_hot
     - 0.617
     - -0.4498, A
     - 8.0
