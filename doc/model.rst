Model fit at typical
====================

This record was written by ``python -m ellna.records model`` from the run of ``make model``
on commit 3bfe1c6, at tt_1v80_27. The block runs simulate ellna_lna1 from its extraction and the
other blocks from their schematics. Figures named model come from the Verilog-A model,
the others from the transistors.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 4
   * - s21_error_db
     - 0.0019
   * - iip3_dbm
     - -10.6109
   * - oip3_dbm
     - 2.1768
   * - model_s21_1g5_db
     - 12.8791
   * - transistor_s21_1g5_db
     - 12.8772
   * - model_s11_max_db
     - -11.5400
   * - transistor_s11_max_db
     - -11.6740
   * - model_s21_min_db
     - 12.3463
   * - transistor_s21_min_db
     - 12.4030
   * - model_nf_1g5_db
     - 3.4607
   * - transistor_nf_1g5_db
     - 3.4331
   * - transistor_iip3_dbm
     - -10.6048
   * - fit_s11_misfit
     - 0.0157
   * - fit_s22_misfit
     - 0.0244
   * - fit_s21_misfit_db
     - 0.0567
   * - fit_nf_misfit_db
     - 0.2184
   * - cubic_phase_deg
     - 25.5930
   * - rin_ohm
     - 41.3721
   * - a0
     - 3.6222
   * - c3_per_v2
     - -185.3776
   * - vn_nv_rthz
     - 0.4123
   * - in_pa_rthz
     - 0.0000
   * - in_rising_pa_rthz
     - 5.0625

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (SI units)
   * - cc
     - 4.29288e-11
   * - cg
     - 1.14979e-12
   * - rg
     - 384.499
   * - rf
     - 3967.01
   * - cf
     - 3.92764e-13
   * - av
     - 100
   * - fav
     - 3.12787e+09
   * - f0
     - 1e+09
   * - a0
     - 3.6222
   * - fhp
     - 6.26002e+06
   * - na1
     - 31.5204
   * - na2
     - 5.39354
   * - da1
     - 13.6891
   * - da2
     - 4.26772
   * - nb1
     - -0.177087
   * - nb2
     - 0.012644
   * - db1
     - 0.0957099
   * - db2
     - 0.0102829
   * - c3
     - -185.378
   * - rinf
     - 12.2421
   * - rx
     - 20.6693
   * - cx
     - 9.19899e-13
   * - co
     - 4.04248e-11
   * - vn2
     - 1.69952e-19
   * - in2
     - 0
   * - in2s
     - 2.56291e-23
