.. ----------------------------------------------------------------------------
.. placement_rhbd_dffdice_x1.rst  written by `make placement` (rhbd/placement.py)
.. ----------------------------------------------------------------------------
.. Do not edit: the recipe in cells/rhbd_dffdice_x1/cell.toml is the source.

.. list-table:: rhbd_dffdice_x1 placement, 44.64 um wide (x of the Activ island in um)
   :header-rows: 1

   * - Column
     - NMOS x
     - NMOS device
     - NMOS node
     - PMOS x
     - PMOS device
     - PMOS node
   * - 1
     - 0.55 to 1.37
     - XN_clk_n
     - -
     - 0.55 to 1.37
     - XP_clk_n
     - -
   * - 2
     - 1.83 to 2.65
     - XN_clk_b
     - -
     - 1.83 to 2.65
     - XP_clk_b
     - -
   * - 3
     - 3.11 to 3.93
     - XN_d_n
     - -
     - 3.11 to 3.93
     - XP_d_n
     - -
   * - 4
     - 4.39 to 5.21
     - XN_d_b
     - -
     - 4.39 to 5.21
     - XP_d_b
     - -
   * - 5
     - 6.31 to 7.13
     - XN_tg_mn1
     - mn1
     - 6.31 to 7.13
     - XP_tg_mn1
     - mn1
   * - 6
     - 7.59 to 8.69
     - XN_mn1
     - mn1
     - 7.59 to 8.69
     - XP_mn1
     - mn1
   * - 7
     - 9.15 to 9.97
     - XN_tg_mn2
     - mn2
     - 9.15 to 9.97
     - XP_tg_mn2
     - mn2
   * - 8
     - 10.43 to 11.53
     - XN_mn2
     - mn2
     - 10.43 to 11.53
     - XP_mn2
     - mn2
   * - 9
     - 12.63 to 13.45
     - XN_tg_mn3
     - mn3
     - 12.63 to 13.45
     - XP_tg_mn3
     - mn3
   * - 10
     - 13.91 to 15.01
     - XN_mn3
     - mn3
     - 13.91 to 15.01
     - XP_mn3
     - mn3
   * - 11
     - 15.47 to 16.29
     - XN_tg_mn4
     - mn4
     - 15.47 to 16.29
     - XP_tg_mn4
     - mn4
   * - 12
     - 16.75 to 17.85
     - XN_mn4
     - mn4
     - 16.75 to 17.85
     - XP_mn4
     - mn4
   * - 13
     - 18.95 to 19.77
     - XN_sw1_n
     - -
     - 18.95 to 19.77
     - XP_sw1_n
     - -
   * - 14
     - 20.23 to 21.05
     - XN_sw2_n
     - -
     - 20.23 to 21.05
     - XP_sw2_n
     - -
   * - 15
     - 21.51 to 22.33
     - XN_sw3_n
     - -
     - 21.51 to 22.33
     - XP_sw3_n
     - -
   * - 16
     - 22.79 to 23.61
     - XN_sw4_n
     - -
     - 22.79 to 23.61
     - XP_sw4_n
     - -
   * - 17
     - 24.71 to 25.53
     - XN_sw1
     - -
     - 24.71 to 25.53
     - XP_sw1
     - -
   * - 18
     - 25.99 to 26.81
     - XN_sw2
     - -
     - 25.99 to 26.81
     - XP_sw2
     - -
   * - 19
     - 27.27 to 28.09
     - XN_sw3
     - -
     - 27.27 to 28.09
     - XP_sw3
     - -
   * - 20
     - 28.55 to 29.37
     - XN_sw4
     - -
     - 28.55 to 29.37
     - XP_sw4
     - -
   * - 21
     - 30.47 to 31.29
     - XN_tg_sn1
     - sn1
     - 30.47 to 31.29
     - XP_tg_sn1
     - sn1
   * - 22
     - 31.75 to 32.85
     - XN_sn1
     - sn1
     - 31.75 to 32.85
     - XP_sn1
     - sn1
   * - 23
     - 33.31 to 34.13
     - XN_tg_sn2
     - sn2
     - 33.31 to 34.13
     - XP_tg_sn2
     - sn2
   * - 24
     - 34.59 to 35.69
     - XN_sn2
     - sn2
     - 34.59 to 35.69
     - XP_sn2
     - sn2
   * - 25
     - 36.79 to 37.61
     - XN_tg_sn3
     - sn3
     - 36.79 to 37.61
     - XP_tg_sn3
     - sn3
   * - 26
     - 38.07 to 39.17
     - XN_sn3
     - sn3
     - 38.07 to 39.17
     - XP_sn3
     - sn3
   * - 27
     - 39.63 to 40.45
     - XN_tg_sn4
     - sn4
     - 39.63 to 40.45
     - XP_tg_sn4
     - sn4
   * - 28
     - 40.91 to 42.01
     - XN_sn4
     - sn4
     - 40.91 to 42.01
     - XP_sn4
     - sn4
   * - 29
     - 43.11 to 43.93
     - XN_Q
     - -
     - 43.11 to 43.93
     - XP_Q
     - -

.. list-table:: rhbd_dffdice_x1 drain spacing of each sensitive pair (um, at least 2.50 um by the specification)
   :header-rows: 1

   * - Pair
     - NMOS drains
     - PMOS drains
     - Least
   * - mn1 / mn3
     - 3.94
     - 3.94
     - 3.94
   * - mn2 / mn4
     - 3.94
     - 3.94
     - 3.94
   * - sn1 / sn3
     - 3.94
     - 3.94
     - 3.94
   * - sn2 / sn4
     - 3.94
     - 3.94
     - 3.94

.. list-table:: rhbd_dffdice_x1 NMOS drain of node i to PMOS drain of node i-1 (um)
   :header-rows: 1

   * - NMOS drain
     - PMOS drain
     - Spacing
     - Same column
   * - mn1
     - mn4
     - 7.37
     - no
   * - mn2
     - mn1
     - 3.31
     - no
   * - mn3
     - mn2
     - 3.46
     - no
   * - mn4
     - mn3
     - 3.31
     - no
   * - sn1
     - sn4
     - 7.37
     - no
   * - sn2
     - sn1
     - 3.31
     - no
   * - sn3
     - sn2
     - 3.46
     - no
   * - sn4
     - sn3
     - 3.31
     - no
