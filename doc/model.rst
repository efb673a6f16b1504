Model fit at typical
====================

This record was written by ``python -m ellna.records model`` from the run of ``make model``
on commit c46831c, at tt_1v80_27. The block runs simulate ellna_lna1 from its extraction and the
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
     - -11.6876
   * - oip3_dbm
     - 1.1687
   * - model_s21_1g5_db
     - 12.9732
   * - transistor_s21_1g5_db
     - 12.9816
   * - model_s11_max_db
     - -11.5854
   * - transistor_s11_max_db
     - -11.7842
   * - model_s21_min_db
     - 12.3988
   * - transistor_s21_min_db
     - 12.4150
   * - model_nf_1g5_db
     - 3.4841
   * - transistor_nf_1g5_db
     - 3.4671
   * - transistor_iip3_dbm
     - -11.7024
   * - fit_s11_misfit
     - 0.0124
   * - fit_s22_misfit
     - 0.0155
   * - fit_s21_misfit_db
     - 0.0572
   * - fit_nf_misfit_db
     - 0.1614
   * - cubic_phase_deg
     - 15.7221
   * - rin_ohm
     - 41.6452
   * - a0
     - 6.6142
   * - c3_per_v2
     - -235.3372
   * - vn_nv_rthz
     - 0.4107
   * - in_pa_rthz
     - 0.0000
   * - in_rising_pa_rthz
     - 5.4133

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value (SI units)
   * - cc
     - 4.7857e-11
   * - cg
     - 1.13081e-12
   * - rg
     - 570.424
   * - rf
     - 3804.91
   * - cf
     - 3.84206e-13
   * - av
     - 100
   * - fav
     - 3.06759e+09
   * - f0
     - 1e+09
   * - a0
     - 6.61419
   * - fhp
     - 3.37293e+07
   * - na1
     - -0.0320999
   * - na2
     - 0.00107343
   * - da1
     - 0.656239
   * - da2
     - 0.105653
   * - nb1
     - 0.522878
   * - nb2
     - -0.0311067
   * - db1
     - 0.0427888
   * - db2
     - 0.0157092
   * - nc1
     - 6.31988
   * - nc2
     - 3.31149
   * - dc1
     - 5.10653
   * - dc2
     - 3.73846
   * - c3
     - -235.337
   * - rinf
     - 15.4268
   * - rx
     - 13.4987
   * - cx
     - 1.4877e-12
   * - co
     - 3.91979e-11
   * - rz
     - 4.06158
   * - lz
     - 9.53984e-10
   * - cz
     - 6.80482e-11
   * - vn2
     - 1.68651e-19
   * - in2
     - 0
   * - in2s
     - 2.93036e-23
