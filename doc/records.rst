Long records on the model
=========================

``make records`` (scripts/records.py) runs the real-number model at each corner with the parameters that the
model bench wrote in its run folders, so the records follow the transistors of the last sign-off run. It
records the normal-mode output against all 64 codes, 2 us a code, and a 100 us window of two 50 mV EMF tones at
9.9 and 10.1 MHz. Records of this length are kept out of CI.

The figures below are from the model bench folders of ``signoff run signoff/spelt_whip.toml`` in ``.ci/run``
on 2026-12-22 (sw_opamp and sw_trimdac extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 63 (mV)
     - LSB (mV)
     - Steps (LSB)
     - IM3 (dBc)
   * - tt
     - -17.51
     - 18.07
     - 0.565
     - 1.00 to 1.00
     - -122
   * - ss_hot
     - -20.77
     - 21.64
     - 0.673
     - 1.00 to 1.00
     - -122
   * - ss_cold
     - -13.05
     - 13.67
     - 0.424
     - 1.00 to 1.00
     - -122
   * - ff_cold
     - -15.04
     - 15.44
     - 0.484
     - 1.00 to 1.00
     - -123

The model's DAC is ideal, so its steps are exactly one LSB. The records show only the range and the centring at
each corner. The DAC's real steps, with mismatch, are the dac bench's (smallest step 0.63 LSB over 20 samples).
The model has no distortion below its rails either, so the two-tone record shows only that 50 mV tones keep the
output clear of saturation. Its -122 dBc is the numerical floor of the record. The transistors' IM3 is the im3
bench's (-72.8 dBc at worst, ss_cold). A model with the pair's third-order term would be needed before this
record says anything about linearity, and none has been built.
