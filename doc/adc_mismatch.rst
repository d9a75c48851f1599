Whole macro at mismatch samples
==============================

Written by `make adc-mismatch` (benches/adc_mismatch.py) on 2026-12-20 from
`signoff sim signoff/ikatrimadc.toml adc --corner typical --samples 3` at the typical
corner, with the drawn core's extraction and the other cells' schematics. Each sample's
offset is the mean of its eight code errors, and the last column is the largest error
left once that offset is removed. Codes are in LSB' (1.042 mV at VIN).

.. list-table::
   :header-rows: 1

   * - sample
     - offset (LSB')
     - offset (mV at VIN)
     - largest error (LSB')
     - largest error less offset (LSB')
     - at VIN (V), mode
   * - 1
     - +0.25
     - +0.26
     - 1.02
     - 0.93
     - +0.3000, A
   * - 2
     - +2.38
     - +2.47
     - 3.20
     - 0.82
     - -0.4900, A
   * - 3
     - +0.50
     - +0.52
     - 1.17
     - 0.67
     - +0.1100, A
