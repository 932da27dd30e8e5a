.. ----------------------------------------------------------------------------
.. seu_spacing.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: build/study/spacing_CELL.csv, written by rhbd.spacing from the GDS, is the source.

.. |spacing_run| replace:: commit 79db2cd

.. list-table:: Least same-type drain spacing of each sensitive pair, measured on the GDS (um)
   :header-rows: 1

   * - Pair
     - rhbd_dffdice_x1 NMOS
     - rhbd_dffdice_x1 PMOS
     - rhbd_dffdicecom_x1 NMOS
     - rhbd_dffdicecom_x1 PMOS
   * - mn1 / mn3
     - 3.94
     - 3.94
     - 1.07
     - 1.07
   * - mn2 / mn4
     - 3.94
     - 3.94
     - 1.07
     - 1.07
   * - sn1 / sn3
     - 3.94
     - 3.94
     - 1.32
     - 1.32
   * - sn2 / sn4
     - 3.94
     - 3.94
     - 1.07
     - 1.07

.. list-table:: Least NMOS to PMOS drain spacing of each neighbouring node pair, measured on the GDS (um)
   :header-rows: 1

   * - NMOS drain of node i
     - PMOS drain of node i-1
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1
     - mn4
     - 7.37
     - 5.09
   * - mn2
     - mn1
     - 3.31
     - 3.98
   * - mn3
     - mn2
     - 3.46
     - 2.96
   * - mn4
     - mn3
     - 3.31
     - 4.14
   * - sn1
     - sn4
     - 7.37
     - 8.72
   * - sn2
     - sn1
     - 3.31
     - 5.39
   * - sn3
     - sn2
     - 3.46
     - 3.91
   * - sn4
     - sn3
     - 3.31
     - 7.33

.. list-table:: GDS against device record
   :header-rows: 1

   * - Cell
     - Least pair on the GDS (um)
     - Least pair in the device record (um)
     - Largest difference of any spacing (um)
   * - rhbd_dffdice_x1
     - 3.940
     - 3.940
     - 0.000
   * - rhbd_dffdicecom_x1
     - 1.075
     - 1.075
     - 0.000
