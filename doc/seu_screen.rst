.. ----------------------------------------------------------------------------
.. seu_screen.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: build/study/screen_CORNER.csv, written by rhbd.seu, is the source.

.. |screen_run| replace:: commit 79db2cd

.. list-table:: Single strikes of 1000 fC, summary
   :header-rows: 1

   * - Corner
     - Cell
     - Storage nodes upset
     - Widest Q transient (ns)
     - Longest settling (ns)
     - Clock strikes that upset
   * - tt
     - rhbd_dffdice_x1
     - 0
     - 1.09
     - 1.48
     - 8 of 8
   * - tt
     - rhbd_dffdicecom_x1
     - 0
     - 1.17
     - 1.59
     - 8 of 8
   * - ss
     - rhbd_dffdice_x1
     - 0
     - 1.40
     - 1.98
     - 8 of 8
   * - ss
     - rhbd_dffdicecom_x1
     - 0
     - 1.53
     - 2.13
     - 8 of 8

.. list-table:: Single strikes of 1000 fC at tt (Q wrong in ns, or upset)
   :header-rows: 1

   * - Strike
     - Node
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - storage
     - mn1 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn3 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled down
     - 0
     - 0
     - 0
     - 1.03
     - 1.04
   * - storage
     - sn3 pulled up
     - 0
     - 0
     - 0
     - 0.78
     - 0.82
   * - storage
     - sn4 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled down
     - 0
     - 0
     - 1
     - upset
     - upset
   * - clock node
     - clk_b pulled up
     - 0
     - 0
     - 1
     - upset
     - upset
   * - storage
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 1.09
     - 1.17
   * - storage
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 0.84
     - 0.91
   * - storage
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled down
     - 0
     - 1
     - 0
     - 0.62
     - 0.61
   * - storage
     - sn3 pulled up
     - 0
     - 1
     - 0
     - 0.36
     - 0.36
   * - storage
     - sn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled up
     - 0
     - 1
     - 1
     - upset
     - upset
   * - clock node
     - clk_b pulled down
     - 0
     - 1
     - 1
     - upset
     - upset
   * - CLK falls 100 ps later
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 0.45
     - 0.53
   * - CLK falls 300 ps later
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 0.65
     - 0.68
   * - CLK falls 100 ps later
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.16
   * - CLK falls 300 ps later
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 0.55
     - 0.57
   * - CLK falls 100 ps later
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn1 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn3 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled up
     - 1
     - 0
     - 1
     - 0.69
     - 0.75
   * - storage
     - sn3 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn4 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled down
     - 1
     - 0
     - 0
     - upset
     - upset
   * - clock node
     - clk_b pulled up
     - 1
     - 0
     - 0
     - upset
     - upset
   * - storage
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.40
     - 0.46
   * - storage
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled up
     - 1
     - 1
     - 1
     - 0.54
     - 0.53
   * - storage
     - sn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled up
     - 1
     - 1
     - 0
     - upset
     - upset
   * - clock node
     - clk_b pulled down
     - 1
     - 1
     - 0
     - upset
     - upset
   * - CLK falls 100 ps later
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00

.. list-table:: Single strikes of 1000 fC at ss (Q wrong in ns, or upset)
   :header-rows: 1

   * - Strike
     - Node
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - storage
     - mn1 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn3 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled up
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled down
     - 0
     - 0
     - 0
     - 1.28
     - 1.32
   * - storage
     - sn3 pulled up
     - 0
     - 0
     - 0
     - 1.00
     - 1.06
   * - storage
     - sn4 pulled down
     - 0
     - 0
     - 0
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled down
     - 0
     - 0
     - 1
     - upset
     - upset
   * - clock node
     - clk_b pulled up
     - 0
     - 0
     - 1
     - upset
     - upset
   * - storage
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 1.40
     - 1.53
   * - storage
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 1.11
     - 1.21
   * - storage
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled down
     - 0
     - 1
     - 0
     - 0.78
     - 0.77
   * - storage
     - sn3 pulled up
     - 0
     - 1
     - 0
     - 0.42
     - 0.42
   * - storage
     - sn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled up
     - 0
     - 1
     - 1
     - upset
     - upset
   * - clock node
     - clk_b pulled down
     - 0
     - 1
     - 1
     - upset
     - upset
   * - CLK falls 100 ps later
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn1 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 0.56
     - 0.74
   * - CLK falls 300 ps later
     - mn2 pulled down
     - 0
     - 1
     - 0
     - 0.84
     - 0.90
   * - CLK falls 100 ps later
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn3 pulled up
     - 0
     - 1
     - 0
     - 0.62
     - 0.67
   * - CLK falls 100 ps later
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn4 pulled down
     - 0
     - 1
     - 0
     - 0.00
     - 0.00
   * - storage
     - mn1 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn3 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled up
     - 1
     - 0
     - 1
     - 0.88
     - 0.99
   * - storage
     - sn3 pulled down
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn4 pulled up
     - 1
     - 0
     - 1
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled down
     - 1
     - 0
     - 0
     - upset
     - upset
   * - clock node
     - clk_b pulled up
     - 1
     - 0
     - 0
     - upset
     - upset
   * - storage
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.53
     - 0.62
   * - storage
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn2 pulled up
     - 1
     - 1
     - 1
     - 0.69
     - 0.68
   * - storage
     - sn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - storage
     - sn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - clock node
     - clk_n pulled up
     - 1
     - 1
     - 0
     - upset
     - upset
   * - clock node
     - clk_b pulled down
     - 1
     - 1
     - 0
     - upset
     - upset
   * - CLK falls 100 ps later
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn1 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn2 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn3 pulled down
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 100 ps later
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
   * - CLK falls 300 ps later
     - mn4 pulled up
     - 1
     - 1
     - 1
     - 0.00
     - 0.00
