Whole macro on further input sets
=================================

Written by `make adc-inputs` (benches/adc_inputs.py) on 2026-12-21 from
`signoff sim signoff/ikatrimadc.toml adc --corner typical,slow_cold,fast_hot --at
input_set=1,2`, six runs side by side, with the drawn core's extraction and the other cells'
schematics. Set 1 holds four inputs within 3.5 mV of the sub-ADC thresholds, set 2 inputs
beside the thresholds and on the SAR's major carries. Errors are in LSB' (1.042 mV at VIN),
and the time is the wall time of the deck. A run that stopped reads 'stopped', with the
simulator's message.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - largest code error (LSB')
     - at VIN (V), mode
     - time (min)
   * - 1
     - typical
     - stopped
     - Timestep too small; time = 9.65062e-06, timestep = 2.5e-20: cause unrecorded.
     - 2.8
   * - 1
     - slow_cold
     - 0.644
     - -0.1279, B
     - 10.5
   * - 1
     - fast_hot
     - 0.686
     - +0.0581, A
     - 9.7
   * - 2
     - typical
     - 0.829
     - -0.2495, B
     - 10.2
   * - 2
     - slow_cold
     - stopped
     - Timestep too small; time = 8.90564e-06, timestep = 2.5e-20: cause unrecorded.
     - 2.5
   * - 2
     - fast_hot
     - stopped
     - Timestep too small; time = 1.98979e-05, timestep = 2.5e-20: cause unrecorded.
     - 5.0
