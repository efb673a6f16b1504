Model fit at typical
====================

This record was written by ``python -m ellna.records model`` from the run of ``make model``
on commit 1e73697, at tt_1v80_27. The block runs simulate ellna_lna1 from its extraction and the
other blocks from their schematics. Figures named model come from the Verilog-A model,
the others from the transistors.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 5
   * - s21_error_db
     - 0.0084
   * - iip3_dbm
     - -11.8284
   * - oip3_dbm
     - 1.0719
   * - model_s21_1g5_db
     - 12.9361
   * - transistor_s21_1g5_db
     - 12.9445
   * - model_s11_max_db
     - -11.5858
   * - transistor_s11_max_db
     - -11.7834
   * - model_s21_min_db
     - 12.3613
   * - transistor_s21_min_db
     - 12.3786
   * - model_nf_1g5_db
     - 3.4845
   * - transistor_nf_1g5_db
     - 3.4676
   * - transistor_iip3_dbm
     - -11.8198
   * - fit_s11_misfit
     - 0.0123
   * - fit_s22_misfit
     - 0.0155
   * - fit_s21_misfit_db
     - 0.0572
   * - fit_nf_misfit_db
     - 0.1609
   * - cubic_phase_deg
     - 16.0625
   * - rin_ohm
     - 41.6475
   * - a0
     - 6.5972
   * - c3_per_v2
     - -244.7816
   * - vn_nv_rthz
     - 0.4107
   * - in_pa_rthz
     - 0.0000
   * - in_rising_pa_rthz
     - 5.4136

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (SI units)
   * - cc
     - 4.77356e-11
   * - cg
     - 1.13069e-12
   * - rg
     - 568.095
   * - rf
     - 3805.98
   * - cf
     - 3.84909e-13
   * - av
     - 100
   * - fav
     - 3.06729e+09
   * - f0
     - 1e+09
   * - a0
     - 6.59722
   * - fhp
     - 3.37058e+07
   * - na1
     - -0.0322236
   * - na2
     - 0.00106418
   * - da1
     - 0.656846
   * - da2
     - 0.10582
   * - nb1
     - 0.523261
   * - nb2
     - -0.0310994
   * - db1
     - 0.0428293
   * - db2
     - 0.0157099
   * - nc1
     - 6.29983
   * - nc2
     - 3.30407
   * - dc1
     - 5.09897
   * - dc2
     - 3.73462
   * - c3
     - -244.782
   * - rinf
     - 15.4274
   * - rx
     - 13.4961
   * - cx
     - 1.48953e-12
   * - co
     - 3.92068e-11
   * - rz
     - 4.06755
   * - lz
     - 9.51614e-10
   * - cz
     - 6.81376e-11
   * - vn2
     - 1.68691e-19
   * - in2
     - 0
   * - in2s
     - 2.93067e-23
