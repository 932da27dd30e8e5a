.. ----------------------------------------------------------------------------
.. placement_comparison.rst  written by `make placement` (rhbd/placement.py)
.. ----------------------------------------------------------------------------
.. Do not edit: the recipes of rhbd_dffdice_x1, rhbd_dffdicecom_x1 are the source.

.. list-table:: Cells
   :header-rows: 1

   * - Item
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - Width (um)
     - 44.64
     - 38.88
   * - Held to the pair rule
     - yes
     - no

.. list-table:: Least same-type drain spacing of each sensitive pair (um)
   :header-rows: 1

   * - Pair
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 / mn3
     - 3.94
     - 1.07
   * - mn2 / mn4
     - 3.94
     - 1.07
   * - sn1 / sn3
     - 3.94
     - 1.32
   * - sn2 / sn4
     - 3.94
     - 1.07

.. list-table:: NMOS drain of node i to PMOS drain of node i-1 (um)
   :header-rows: 1

   * - Drains
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 NMOS / mn4 PMOS
     - 7.37
     - 5.09
   * - mn2 NMOS / mn1 PMOS
     - 3.31
     - 3.98
   * - mn3 NMOS / mn2 PMOS
     - 3.46
     - 2.96
   * - mn4 NMOS / mn3 PMOS
     - 3.31
     - 4.14
   * - sn1 NMOS / sn4 PMOS
     - 7.37
     - 8.72
   * - sn2 NMOS / sn1 PMOS
     - 3.31
     - 5.39
   * - sn3 NMOS / sn2 PMOS
     - 3.46
     - 3.91
   * - sn4 NMOS / sn3 PMOS
     - 3.31
     - 7.33
