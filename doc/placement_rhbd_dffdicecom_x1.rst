.. ----------------------------------------------------------------------------
.. placement_rhbd_dffdicecom_x1.rst  written by `make placement` (rhbd/placement.py)
.. ----------------------------------------------------------------------------
.. Do not edit: the recipe in cells/rhbd_dffdicecom_x1/cell.toml is the source.

.. list-table:: rhbd_dffdicecom_x1 placement, 38.88 um wide (x of the Activ island in um)
   :header-rows: 1

   * - Column
     - NMOS x
     - NMOS device
     - NMOS node
     - PMOS x
     - PMOS device
     - PMOS node
   * - 1
     - 0.55 to 1.97
     - XN_clk_n XN_clk_b
     - -
     - 0.55 to 1.97
     - XP_clk_n XP_clk_b
     - -
   * - 2
     - 2.57 to 3.99
     - XN_d_n XN_d_b
     - -
     - 2.57 to 3.99
     - XP_d_n XP_d_b
     - -
   * - 3
     - 4.59 to 5.41
     - XN_tg_mn1
     - mn1
     - 4.59 to 5.41
     - XP_tg_mn1
     - mn1
   * - 4
     - 6.51 to 7.33
     - XN_tg_mn3
     - mn3
     - 6.51 to 7.33
     - XP_tg_mn3
     - mn3
   * - 5
     - 7.93 to 9.93
     - XN_mn1 XN_mn3
     - mn1 mn3
     - 7.93 to 9.93
     - XP_mn1 XP_mn3
     - mn1 mn3
   * - 6
     - 10.53 to 11.35
     - XN_tg_mn2
     - mn2
     - 10.53 to 11.35
     - XP_tg_mn2
     - mn2
   * - 7
     - 12.45 to 13.27
     - XN_tg_mn4
     - mn4
     - 12.45 to 13.27
     - XP_tg_mn4
     - mn4
   * - 8
     - 13.87 to 15.87
     - XN_mn2 XN_mn4
     - mn2 mn4
     - 13.87 to 15.87
     - XP_mn2 XP_mn4
     - mn2 mn4
   * - 9
     - 16.47 to 17.89
     - XN_sw1_n XN_sw1
     - -
     - 16.47 to 17.89
     - XP_sw1_n XP_sw1
     - -
   * - 10
     - 18.99 to 19.81
     - XN_tg_sn1
     - sn1
     - 18.99 to 19.81
     - XP_tg_sn1
     - sn1
   * - 11
     - 20.41 to 21.83
     - XN_sw3_n XN_sw3
     - -
     - 20.41 to 21.83
     - XP_sw3_n XP_sw3
     - -
   * - 12
     - 22.43 to 23.25
     - XN_tg_sn3
     - sn3
     - 22.43 to 23.25
     - XP_tg_sn3
     - sn3
   * - 13
     - 24.35 to 26.35
     - XN_sn1 XN_sn3
     - sn1 sn3
     - 24.35 to 26.35
     - XP_sn1 XP_sn3
     - sn1 sn3
   * - 14
     - 26.95 to 28.37
     - XN_sw2_n XN_sw2
     - -
     - 26.95 to 28.37
     - XP_sw2_n XP_sw2
     - -
   * - 15
     - 28.97 to 29.79
     - XN_tg_sn2
     - sn2
     - 28.97 to 29.79
     - XP_tg_sn2
     - sn2
   * - 16
     - 30.89 to 32.31
     - XN_sw4_n XN_sw4
     - -
     - 30.89 to 32.31
     - XP_sw4_n XP_sw4
     - -
   * - 17
     - 32.91 to 33.73
     - XN_tg_sn4
     - sn4
     - 32.91 to 33.73
     - XP_tg_sn4
     - sn4
   * - 18
     - 34.33 to 36.33
     - XN_sn2 XN_sn4
     - sn2 sn4
     - 34.33 to 36.33
     - XP_sn2 XP_sn4
     - sn2 sn4
   * - 19
     - 37.43 to 38.25
     - XN_Q
     - -
     - 37.43 to 38.25
     - XP_Q
     - -

.. list-table:: rhbd_dffdicecom_x1 drain spacing of each sensitive pair (um, not held to the 2.50 um rule)
   :header-rows: 1

   * - Pair
     - NMOS drains
     - PMOS drains
     - Least
   * - mn1 / mn3
     - 1.07
     - 1.07
     - 1.07
   * - mn2 / mn4
     - 1.07
     - 1.07
     - 1.07
   * - sn1 / sn3
     - 1.32
     - 1.32
     - 1.32
   * - sn2 / sn4
     - 1.07
     - 1.07
     - 1.07

.. list-table:: rhbd_dffdicecom_x1 NMOS drain of node i to PMOS drain of node i-1 (um)
   :header-rows: 1

   * - NMOS drain
     - PMOS drain
     - Spacing
     - Same column
   * - mn1
     - mn4
     - 5.09
     - no
   * - mn2
     - mn1
     - 3.98
     - no
   * - mn3
     - mn2
     - 2.96
     - no
   * - mn4
     - mn3
     - 4.14
     - no
   * - sn1
     - sn4
     - 8.72
     - no
   * - sn2
     - sn1
     - 5.39
     - no
   * - sn3
     - sn2
     - 3.91
     - no
   * - sn4
     - sn3
     - 7.33
     - no
