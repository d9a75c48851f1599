Whole macro on further input sets
=================================

Written by `make adc-inputs` (benches/adc_inputs.py) on 2026-12-21 from
`signoff sim signoff/ikatrimadc.toml adc --corner typical,slow_cold,fast_hot --at
input_set=1,2,3 -j 3`, three runs side by side, with the drawn core's extraction and the
other cells' schematics. Set 1 holds four inputs within 3.5 mV of the sub-ADC thresholds,
set 2 inputs beside the thresholds and on the SAR's major carries, and set 3 inputs within
0.3 mV of the SAR's further carries (S = 64, 192, 288, 320 and 448) under every sub-ADC
decision. Errors are in LSB' (1.042 mV at VIN), and the time is the wall time of the deck.
A run that stopped reads 'stopped', with the simulator's message.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - largest code error (LSB')
     - at VIN (V), mode
     - time (min)
   * - 1
     - typical
     - 0.715
     - -0.0377, B
     - 9.6
   * - 1
     - slow_cold
     - stopped
     - Timestep too small; time = 3.31716e-05, timestep = 2.5e-20: trouble with node "vrefp"
     - 8.2
   * - 1
     - fast_hot
     - 0.717
     - -0.0377, B
     - 8.5
   * - 2
     - typical
     - stopped
     - Timestep too small; time = 1.19239e-05, timestep = 2.5e-20: trouble with node "vrefp"
     - 3.1
   * - 2
     - slow_cold
     - 0.364
     - +0.0009, A
     - 9.9
   * - 2
     - fast_hot
     - 0.994
     - +0.1244, B
     - 8.0
   * - 3
     - typical
     - 0.764
     - +0.0669, B
     - 9.3
   * - 3
     - slow_cold
     - stopped
     - Timestep too small; time = 2.89046e-05, timestep = 2.5e-20: cause unrecorded.
     - 7.0
   * - 3
     - fast_hot
     - 0.672
     - -0.0668, B
     - 8.5
