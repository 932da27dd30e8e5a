.. ----------------------------------------------------------------------------
.. seu_qcrit.rst  written by `make study` (rhbd/study.py)
.. ----------------------------------------------------------------------------
.. Do not edit: doc/study/qcrit_CORNER.csv, written by rhbd.qcrit, is the source.

.. |qcrit_run| replace:: commit 79db2cd

The least critical charge of each kind of strike on the three flip-flops, over both stored
values, with CLK held high and held low, is given below in fC. In parentheses is the time Q
spent on the wrong side of half the supply at the greatest charge that did not upset the
flip-flop.

.. list-table:: Least critical charge of the flip-flops (fC)
   :header-rows: 1

   * - Figure
     - Corner
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
     - sg13g2_dfrbp_1
   * - Least storage node
     - tt
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
     - 12.6 (0.00 ns)
   * - Least storage node
     - ss
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
     - 9.56 (0.00 ns)
   * - Least clock node
     - tt
     - 71.7 (0.00 ns)
     - 72.3 (0.22 ns)
     - 43.3 (0.00 ns)
   * - Least clock node
     - ss
     - 53.3 (0.00 ns)
     - 54.7 (0.61 ns)
     - 30.5 (0.16 ns)
   * - Least sensitive pair
     - tt
     - 20.2 (0.00 ns)
     - 20.9 (0.00 ns)
     - -
   * - Least sensitive pair
     - ss
     - 17.0 (0.00 ns)
     - 17.8 (0.00 ns)
     - -
   * - Least neighbouring pair
     - tt
     - 12.6 (0.00 ns)
     - 13.7 (0.00 ns)
     - -
   * - Least neighbouring pair
     - ss
     - 10.4 (0.00 ns)
     - 11.3 (0.00 ns)
     - -

The tables below give every search at tt.

.. list-table:: Critical charge per node at tt (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (1.03 ns)
     - > 1000 (1.04 ns)
   * - sn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.78 ns)
     - > 1000 (0.82 ns)
   * - sn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled down
     - 0
     - 0
     - 1
     - 72.3 (1.32 ns)
     - 72.3 (0.22 ns)
   * - clk_b pulled up
     - 0
     - 0
     - 1
     - 82.8 (0.36 ns)
     - 80.6 (0.33 ns)
   * - mn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (1.09 ns)
     - > 1000 (1.17 ns)
   * - mn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.84 ns)
     - > 1000 (0.91 ns)
   * - mn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.62 ns)
     - > 1000 (0.61 ns)
   * - sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.36 ns)
     - > 1000 (0.36 ns)
   * - sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled up
     - 0
     - 1
     - 1
     - 87.4 (1.23 ns)
     - 89.0 (0.00 ns)
   * - clk_b pulled down
     - 0
     - 1
     - 1
     - 85.1 (0.00 ns)
     - 83.5 (0.00 ns)
   * - mn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.69 ns)
     - > 1000 (0.75 ns)
   * - sn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled down
     - 1
     - 0
     - 0
     - 71.7 (0.00 ns)
     - 72.3 (0.00 ns)
   * - clk_b pulled up
     - 1
     - 0
     - 0
     - 80.6 (0.00 ns)
     - 80.6 (0.00 ns)
   * - mn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.40 ns)
     - > 1000 (0.46 ns)
   * - mn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.54 ns)
     - > 1000 (0.53 ns)
   * - sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled up
     - 1
     - 1
     - 0
     - 95.6 (0.00 ns)
     - 93.1 (0.00 ns)
   * - clk_b pulled down
     - 1
     - 1
     - 0
     - 89.0 (0.00 ns)
     - 85.1 (0.00 ns)

.. list-table:: Critical charge per sensitive pair at tt (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up, mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up, sn3 pulled up
     - 0
     - 0
     - 0
     - 31.1 (0.00 ns)
     - 31.9 (0.00 ns)
   * - sn2 pulled down, sn4 pulled down
     - 0
     - 0
     - 0
     - 21.9 (0.95 ns)
     - 22.1 (0.89 ns)
   * - mn1 pulled up, mn3 pulled up
     - 0
     - 1
     - 0
     - 36.5 (0.00 ns)
     - 36.2 (0.00 ns)
   * - mn2 pulled down, mn4 pulled down
     - 0
     - 1
     - 0
     - 26.2 (1.06 ns)
     - 26.7 (1.55 ns)
   * - sn1 pulled up, sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.47 ns)
     - > 1000 (0.46 ns)
   * - sn2 pulled down, sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.62 ns)
     - > 1000 (0.60 ns)
   * - mn1 pulled down, mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up, mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn3 pulled down
     - 1
     - 0
     - 1
     - 20.2 (0.00 ns)
     - 20.9 (0.00 ns)
   * - sn2 pulled up, sn4 pulled up
     - 1
     - 0
     - 1
     - 32.5 (0.61 ns)
     - 32.5 (0.38 ns)
   * - mn1 pulled down, mn3 pulled down
     - 1
     - 1
     - 1
     - 26.2 (0.00 ns)
     - 26.7 (0.00 ns)
   * - mn2 pulled up, mn4 pulled up
     - 1
     - 1
     - 1
     - 36.5 (0.00 ns)
     - 36.8 (0.00 ns)
   * - sn1 pulled down, sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up, sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.60 ns)
     - > 1000 (0.58 ns)

.. list-table:: Critical charge per neighbouring pair, struck in opposite senses at tt (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up, mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled up, mn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled down, mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up, sn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down, sn1 pulled up
     - 0
     - 0
     - 0
     - 15.5 (1.51 ns)
     - 16.7 (2.24 ns)
   * - sn3 pulled up, sn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.98 ns)
     - > 1000 (1.03 ns)
   * - sn4 pulled down, sn3 pulled up
     - 0
     - 0
     - 0
     - 12.6 (0.00 ns)
     - 13.7 (0.00 ns)
   * - mn1 pulled up, mn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn1 pulled up
     - 0
     - 1
     - 0
     - 17.3 (2.76 ns)
     - 18.4 (3.36 ns)
   * - mn3 pulled up, mn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (1.11 ns)
     - > 1000 (1.19 ns)
   * - mn4 pulled down, mn3 pulled up
     - 0
     - 1
     - 0
     - 17.3 (0.00 ns)
     - 17.6 (0.00 ns)
   * - sn1 pulled up, sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down, sn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.66 ns)
     - > 1000 (0.65 ns)
   * - sn3 pulled up, sn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.61 ns)
     - > 1000 (0.60 ns)
   * - sn4 pulled down, sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.43 ns)
     - > 1000 (0.42 ns)
   * - mn1 pulled down, mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up, mn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled down, mn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up, mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn4 pulled up
     - 1
     - 0
     - 1
     - 13.0 (0.00 ns)
     - 14.5 (0.00 ns)
   * - sn2 pulled up, sn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.70 ns)
     - > 1000 (0.77 ns)
   * - sn3 pulled down, sn2 pulled up
     - 1
     - 0
     - 1
     - 14.7 (2.66 ns)
     - 15.7 (2.93 ns)
   * - sn4 pulled up, sn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn1 pulled down, mn4 pulled up
     - 1
     - 1
     - 1
     - 17.9 (0.00 ns)
     - 18.3 (0.00 ns)
   * - mn2 pulled up, mn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.56 ns)
     - > 1000 (0.62 ns)
   * - mn3 pulled down, mn2 pulled up
     - 1
     - 1
     - 1
     - 17.2 (2.44 ns)
     - 18.3 (3.47 ns)
   * - mn4 pulled up, mn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up, sn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.54 ns)
     - > 1000 (0.53 ns)
   * - sn3 pulled down, sn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.62 ns)
     - > 1000 (0.61 ns)
   * - sn4 pulled up, sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)

.. list-table:: Critical charge per node of sg13g2_dfrbp_1 at tt (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - sg13g2_dfrbp_1
   * - net4 pulled up
     - 0
     - 0
     - 0
     - 136 (0.06 ns)
   * - net6 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
   * - net5 pulled up
     - 0
     - 0
     - 0
     - 21.3 (0.00 ns)
   * - net2 pulled down
     - 0
     - 0
     - 0
     - 17.3 (0.00 ns)
   * - clkneg pulled down
     - 0
     - 0
     - 1
     - 49.1 (0.02 ns)
   * - clkpos pulled up
     - 0
     - 0
     - 1
     - 79.1 (0.17 ns)
   * - net4 pulled up
     - 0
     - 1
     - 0
     - 72.3 (0.00 ns)
   * - net6 pulled down
     - 0
     - 1
     - 0
     - 12.6 (0.00 ns)
   * - net5 pulled up
     - 0
     - 1
     - 0
     - 80.6 (0.47 ns)
   * - net2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
   * - clkneg pulled up
     - 0
     - 1
     - 1
     - 58.3 (0.00 ns)
   * - clkpos pulled down
     - 0
     - 1
     - 1
     - 107 (0.00 ns)
   * - net4 pulled down
     - 1
     - 0
     - 1
     - 93.9 (0.14 ns)
   * - net6 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
   * - net5 pulled down
     - 1
     - 0
     - 1
     - 15.4 (0.26 ns)
   * - net2 pulled up
     - 1
     - 0
     - 1
     - 16.4 (0.00 ns)
   * - clkneg pulled down
     - 1
     - 0
     - 0
     - 43.3 (0.00 ns)
   * - clkpos pulled up
     - 1
     - 0
     - 0
     - 53.8 (0.10 ns)
   * - net4 pulled down
     - 1
     - 1
     - 1
     - 56.2 (0.29 ns)
   * - net6 pulled up
     - 1
     - 1
     - 1
     - 14.9 (0.00 ns)
   * - net5 pulled down
     - 1
     - 1
     - 1
     - 59.4 (0.44 ns)
   * - net2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
   * - clkneg pulled up
     - 1
     - 1
     - 0
     - 57.8 (0.00 ns)
   * - clkpos pulled down
     - 1
     - 1
     - 0
     - 50.0 (0.00 ns)

.. list-table:: Least output critical charge of the gates at tt (fC)
   :header-rows: 1

   * - Cell
     - Output
     - rhbd
     - Inputs
     - Kit match
     - Kit
     - Kit inputs
     - Ratio
   * - rhbd_aoi21_x1
     - 1, pulled down
     - 19.5
     - a1=0 a2=1 b1=0
     - sg13g2_a21oi_1
     - 18.3
     - a1=0 a2=1 b1=0
     - 1.06
   * - rhbd_aoi21_x1
     - 0, pulled up
     - 25.7
     - a1=1 a2=1 b1=0
     - sg13g2_a21oi_1
     - 24.6
     - a1=1 a2=1 b1=0
     - 1.05
   * - rhbd_buf_x2
     - 1, pulled down
     - 60.4
     - a=1
     - sg13g2_buf_2
     - 58.3
     - a=1
     - 1.04
   * - rhbd_buf_x2
     - 0, pulled up
     - 82.0
     - a=0
     - sg13g2_buf_2
     - 79.1
     - a=0
     - 1.04
   * - rhbd_buf_x4
     - 1, pulled down
     - 119
     - a=1
     - sg13g2_buf_4
     - 115
     - a=1
     - 1.03
   * - rhbd_buf_x4
     - 0, pulled up
     - 158
     - a=0
     - sg13g2_buf_4
     - 154
     - a=0
     - 1.03
   * - rhbd_inv_x1
     - 1, pulled down
     - 30.2
     - a=0
     - sg13g2_inv_1
     - 29.7
     - a=0
     - 1.02
   * - rhbd_inv_x1
     - 0, pulled up
     - 38.5
     - a=1
     - sg13g2_inv_1
     - 38.2
     - a=1
     - 1.01
   * - rhbd_inv_x2
     - 1, pulled down
     - 56.2
     - a=0
     - sg13g2_inv_2
     - 55.7
     - a=0
     - 1.01
   * - rhbd_inv_x2
     - 0, pulled up
     - 73.0
     - a=1
     - sg13g2_inv_2
     - 72.3
     - a=1
     - 1.01
   * - rhbd_inv_x4
     - 1, pulled down
     - 109
     - a=0
     - sg13g2_inv_4
     - 108
     - a=0
     - 1.01
   * - rhbd_inv_x4
     - 0, pulled up
     - 142
     - a=1
     - sg13g2_inv_4
     - 141
     - a=1
     - 1.01
   * - rhbd_mux2_x1
     - 1, pulled down
     - 31.6
     - a0=0 s=1 a1=1
     - sg13g2_mux2_1
     - 31.1
     - a0=0 s=1 a1=1
     - 1.02
   * - rhbd_mux2_x1
     - 0, pulled up
     - 42.2
     - a0=0 s=0 a1=0
     - sg13g2_mux2_1
     - 41.0
     - a0=0 s=0 a1=0
     - 1.03
   * - rhbd_nand2_x1
     - 1, pulled down
     - 31.9
     - a=0 b=1
     - sg13g2_nand2_1
     - 30.5
     - a=0 b=1
     - 1.05
   * - rhbd_nand2_x1
     - 0, pulled up
     - 25.7
     - a=1 b=1
     - sg13g2_nand2_1
     - 24.4
     - a=1 b=1
     - 1.06
   * - rhbd_nand3_x1
     - 1, pulled down
     - 32.5
     - a=0 b=1 c=1
     - sg13g2_nand3_1
     - 31.6
     - a=0 b=1 c=1
     - 1.03
   * - rhbd_nand3_x1
     - 0, pulled up
     - 20.5
     - a=1 b=1 c=1
     - sg13g2_nand3_1
     - 19.8
     - a=1 b=1 c=1
     - 1.04
   * - rhbd_nor2_x1
     - 1, pulled down
     - 19.1
     - a=0 b=0
     - sg13g2_nor2_1
     - 18.3
     - a=0 b=0
     - 1.05
   * - rhbd_nor2_x1
     - 0, pulled up
     - 40.0
     - a=0 b=1
     - sg13g2_nor2_1
     - 38.9
     - a=0 b=1
     - 1.03
   * - rhbd_nor3_x1
     - 1, pulled down
     - 16.0
     - a=0 b=0 c=0
     - sg13g2_nor3_1
     - 15.1
     - a=0 b=0 c=0
     - 1.06
   * - rhbd_nor3_x1
     - 0, pulled up
     - 42.6
     - a=0 b=0 c=1
     - sg13g2_nor3_1
     - 41.4
     - a=0 b=0 c=1
     - 1.03
   * - rhbd_oai21_x1
     - 1, pulled down
     - 17.9
     - a1=0 a2=0 b1=1
     - sg13g2_o21ai_1
     - 16.8
     - a1=0 a2=0 b1=1
     - 1.06
   * - rhbd_oai21_x1
     - 0, pulled up
     - 25.3
     - a1=0 a2=1 b1=1
     - sg13g2_o21ai_1
     - 24.1
     - a1=0 a2=1 b1=1
     - 1.05
   * - rhbd_tiehi
     - 1, pulled down
     - 32.5
     - none
     - sg13g2_tiehi
     - 29.7
     - none
     - 1.09
   * - rhbd_tielo
     - 0, pulled up
     - 44.1
     - none
     - sg13g2_tielo
     - 44.9
     - none
     - 0.98
   * - rhbd_xnor2_x1
     - 1, pulled down
     - 19.1
     - a=0 b=0
     - sg13g2_xnor2_1
     - 18.8
     - a=0 b=0
     - 1.02
   * - rhbd_xnor2_x1
     - 0, pulled up
     - 25.7
     - a=0 b=1
     - sg13g2_xnor2_1
     - 25.0
     - a=0 b=1
     - 1.03
   * - rhbd_xor2_x1
     - 1, pulled down
     - 19.8
     - a=1 b=0
     - sg13g2_xor2_1
     - 18.6
     - a=1 b=0
     - 1.06
   * - rhbd_xor2_x1
     - 0, pulled up
     - 25.7
     - a=1 b=1
     - sg13g2_xor2_1
     - 24.6
     - a=1 b=1
     - 1.05

The tables below give every search at ss.

.. list-table:: Critical charge per node at ss (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (1.28 ns)
     - > 1000 (1.32 ns)
   * - sn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (1.00 ns)
     - > 1000 (1.06 ns)
   * - sn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled down
     - 0
     - 0
     - 1
     - 54.2 (0.00 ns)
     - 54.7 (0.61 ns)
   * - clk_b pulled up
     - 0
     - 0
     - 1
     - 59.4 (0.48 ns)
     - 57.8 (0.77 ns)
   * - mn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (1.40 ns)
     - > 1000 (1.53 ns)
   * - mn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (1.11 ns)
     - > 1000 (1.21 ns)
   * - mn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.78 ns)
     - > 1000 (0.77 ns)
   * - sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.42 ns)
     - > 1000 (0.42 ns)
   * - sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled up
     - 0
     - 1
     - 1
     - 63.8 (0.00 ns)
     - 65.5 (0.88 ns)
   * - clk_b pulled down
     - 0
     - 1
     - 1
     - 67.9 (0.82 ns)
     - 66.7 (0.00 ns)
   * - mn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.88 ns)
     - > 1000 (0.99 ns)
   * - sn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled down
     - 1
     - 0
     - 0
     - 53.3 (0.00 ns)
     - 54.7 (0.00 ns)
   * - clk_b pulled up
     - 1
     - 0
     - 0
     - 58.3 (0.00 ns)
     - 57.3 (0.00 ns)
   * - mn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.53 ns)
     - > 1000 (0.62 ns)
   * - mn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.69 ns)
     - > 1000 (0.68 ns)
   * - sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - clk_n pulled up
     - 1
     - 1
     - 0
     - 69.2 (0.00 ns)
     - 67.9 (0.00 ns)
   * - clk_b pulled down
     - 1
     - 1
     - 0
     - 74.3 (0.00 ns)
     - 69.8 (0.00 ns)

.. list-table:: Critical charge per sensitive pair at ss (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up, mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up, sn3 pulled up
     - 0
     - 0
     - 0
     - 22.7 (0.00 ns)
     - 23.5 (0.00 ns)
   * - sn2 pulled down, sn4 pulled down
     - 0
     - 0
     - 0
     - 18.6 (1.69 ns)
     - 18.8 (1.57 ns)
   * - mn1 pulled up, mn3 pulled up
     - 0
     - 1
     - 0
     - 27.4 (0.00 ns)
     - 27.1 (0.00 ns)
   * - mn2 pulled down, mn4 pulled down
     - 0
     - 1
     - 0
     - 22.3 (1.66 ns)
     - 22.5 (1.68 ns)
   * - sn1 pulled up, sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.57 ns)
     - > 1000 (0.56 ns)
   * - sn2 pulled down, sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.77 ns)
     - > 1000 (0.75 ns)
   * - mn1 pulled down, mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up, mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn3 pulled down
     - 1
     - 0
     - 1
     - 17.0 (0.00 ns)
     - 17.8 (0.00 ns)
   * - sn2 pulled up, sn4 pulled up
     - 1
     - 0
     - 1
     - 23.9 (0.93 ns)
     - 24.1 (0.81 ns)
   * - mn1 pulled down, mn3 pulled down
     - 1
     - 1
     - 1
     - 22.3 (0.00 ns)
     - 22.5 (0.00 ns)
   * - mn2 pulled up, mn4 pulled up
     - 1
     - 1
     - 1
     - 27.6 (0.00 ns)
     - 27.9 (0.34 ns)
   * - sn1 pulled down, sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up, sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.77 ns)
     - > 1000 (0.74 ns)

.. list-table:: Critical charge per neighbouring pair, struck in opposite senses at ss (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - rhbd_dffdice_x1
     - rhbd_dffdicecom_x1
   * - mn1 pulled up, mn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn1 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled up, mn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled down, mn3 pulled up
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled up, sn4 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down, sn1 pulled up
     - 0
     - 0
     - 0
     - 12.7 (2.52 ns)
     - 13.8 (3.53 ns)
   * - sn3 pulled up, sn2 pulled down
     - 0
     - 0
     - 0
     - > 1000 (1.25 ns)
     - > 1000 (1.36 ns)
   * - sn4 pulled down, sn3 pulled up
     - 0
     - 0
     - 0
     - 10.4 (0.00 ns)
     - 11.3 (0.00 ns)
   * - mn1 pulled up, mn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled down, mn1 pulled up
     - 0
     - 1
     - 0
     - 14.7 (6.38 ns)
     - 15.4 (4.39 ns)
   * - mn3 pulled up, mn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (1.51 ns)
     - > 1000 (1.66 ns)
   * - mn4 pulled down, mn3 pulled up
     - 0
     - 1
     - 0
     - 14.5 (0.00 ns)
     - 14.9 (0.00 ns)
   * - sn1 pulled up, sn4 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled down, sn1 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.84 ns)
     - > 1000 (0.81 ns)
   * - sn3 pulled up, sn2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.77 ns)
     - > 1000 (0.75 ns)
   * - sn4 pulled down, sn3 pulled up
     - 0
     - 1
     - 0
     - > 1000 (0.50 ns)
     - > 1000 (0.49 ns)
   * - mn1 pulled down, mn4 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn2 pulled up, mn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn3 pulled down, mn2 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn4 pulled up, mn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn4 pulled up
     - 1
     - 0
     - 1
     - 10.6 (0.00 ns)
     - 12.0 (0.00 ns)
   * - sn2 pulled up, sn1 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.90 ns)
     - > 1000 (1.02 ns)
   * - sn3 pulled down, sn2 pulled up
     - 1
     - 0
     - 1
     - 12.4 (5.03 ns)
     - 13.2 (5.87 ns)
   * - sn4 pulled up, sn3 pulled down
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - mn1 pulled down, mn4 pulled up
     - 1
     - 1
     - 1
     - 15.1 (0.00 ns)
     - 15.4 (0.00 ns)
   * - mn2 pulled up, mn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.70 ns)
     - > 1000 (0.77 ns)
   * - mn3 pulled down, mn2 pulled up
     - 1
     - 1
     - 1
     - 14.3 (3.99 ns)
     - 15.4 (4.55 ns)
   * - mn4 pulled up, mn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn1 pulled down, sn4 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)
   * - sn2 pulled up, sn1 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.69 ns)
     - > 1000 (0.68 ns)
   * - sn3 pulled down, sn2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.80 ns)
     - > 1000 (0.77 ns)
   * - sn4 pulled up, sn3 pulled down
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
     - > 1000 (0.00 ns)

.. list-table:: Critical charge per node of sg13g2_dfrbp_1 at ss (fC)
   :header-rows: 1

   * - Strike
     - Q
     - CLK
     - D
     - sg13g2_dfrbp_1
   * - net4 pulled up
     - 0
     - 0
     - 0
     - 126 (0.41 ns)
   * - net6 pulled down
     - 0
     - 0
     - 0
     - > 1000 (0.00 ns)
   * - net5 pulled up
     - 0
     - 0
     - 0
     - 15.4 (0.00 ns)
   * - net2 pulled down
     - 0
     - 0
     - 0
     - 12.7 (0.00 ns)
   * - clkneg pulled down
     - 0
     - 0
     - 1
     - 34.9 (0.23 ns)
   * - clkpos pulled up
     - 0
     - 0
     - 1
     - 63.8 (0.38 ns)
   * - net4 pulled up
     - 0
     - 1
     - 0
     - 52.3 (0.22 ns)
   * - net6 pulled down
     - 0
     - 1
     - 0
     - 9.56 (0.00 ns)
   * - net5 pulled up
     - 0
     - 1
     - 0
     - 58.8 (0.56 ns)
   * - net2 pulled down
     - 0
     - 1
     - 0
     - > 1000 (0.00 ns)
   * - clkneg pulled up
     - 0
     - 1
     - 1
     - 39.2 (0.00 ns)
   * - clkpos pulled down
     - 0
     - 1
     - 1
     - 153 (0.00 ns)
   * - net4 pulled down
     - 1
     - 0
     - 1
     - 83.5 (0.41 ns)
   * - net6 pulled up
     - 1
     - 0
     - 1
     - > 1000 (0.00 ns)
   * - net5 pulled down
     - 1
     - 0
     - 1
     - 11.9 (0.36 ns)
   * - net2 pulled up
     - 1
     - 0
     - 1
     - 10.9 (0.00 ns)
   * - clkneg pulled down
     - 1
     - 0
     - 0
     - 30.5 (0.16 ns)
   * - clkpos pulled up
     - 1
     - 0
     - 0
     - 35.2 (0.24 ns)
   * - net4 pulled down
     - 1
     - 1
     - 1
     - 44.9 (0.58 ns)
   * - net6 pulled up
     - 1
     - 1
     - 1
     - 10.6 (0.00 ns)
   * - net5 pulled down
     - 1
     - 1
     - 1
     - 47.4 (0.73 ns)
   * - net2 pulled up
     - 1
     - 1
     - 1
     - > 1000 (0.00 ns)
   * - clkneg pulled up
     - 1
     - 1
     - 0
     - 39.6 (0.00 ns)
   * - clkpos pulled down
     - 1
     - 1
     - 0
     - 36.2 (0.00 ns)

.. list-table:: Least output critical charge of the gates at ss (fC)
   :header-rows: 1

   * - Cell
     - Output
     - rhbd
     - Inputs
     - Kit match
     - Kit
     - Kit inputs
     - Ratio
   * - rhbd_aoi21_x1
     - 1, pulled down
     - 13.1
     - a1=0 a2=1 b1=0
     - sg13g2_a21oi_1
     - 12.2
     - a1=0 a2=1 b1=0
     - 1.07
   * - rhbd_aoi21_x1
     - 0, pulled up
     - 16.1
     - a1=1 a2=1 b1=0
     - sg13g2_a21oi_1
     - 15.1
     - a1=1 a2=1 b1=0
     - 1.06
   * - rhbd_buf_x2
     - 1, pulled down
     - 38.5
     - a=1
     - sg13g2_buf_2
     - 36.5
     - a=1
     - 1.06
   * - rhbd_buf_x2
     - 0, pulled up
     - 48.7
     - a=0
     - sg13g2_buf_2
     - 46.6
     - a=0
     - 1.05
   * - rhbd_buf_x4
     - 1, pulled down
     - 75.0
     - a=1
     - sg13g2_buf_4
     - 72.3
     - a=1
     - 1.04
   * - rhbd_buf_x4
     - 0, pulled up
     - 93.1
     - a=0
     - sg13g2_buf_4
     - 89.8
     - a=0
     - 1.04
   * - rhbd_inv_x1
     - 1, pulled down
     - 19.1
     - a=0
     - sg13g2_inv_1
     - 18.8
     - a=0
     - 1.02
   * - rhbd_inv_x1
     - 0, pulled up
     - 22.7
     - a=1
     - sg13g2_inv_1
     - 22.5
     - a=1
     - 1.01
   * - rhbd_inv_x2
     - 1, pulled down
     - 34.9
     - a=0
     - sg13g2_inv_2
     - 34.3
     - a=0
     - 1.02
   * - rhbd_inv_x2
     - 0, pulled up
     - 42.2
     - a=1
     - sg13g2_inv_2
     - 41.4
     - a=1
     - 1.02
   * - rhbd_inv_x4
     - 1, pulled down
     - 66.7
     - a=0
     - sg13g2_inv_4
     - 66.1
     - a=0
     - 1.01
   * - rhbd_inv_x4
     - 0, pulled up
     - 81.3
     - a=1
     - sg13g2_inv_4
     - 79.9
     - a=1
     - 1.02
   * - rhbd_mux2_x1
     - 1, pulled down
     - 20.4
     - a0=0 s=1 a1=1
     - sg13g2_mux2_1
     - 19.8
     - a0=1 s=1 a1=1
     - 1.03
   * - rhbd_mux2_x1
     - 0, pulled up
     - 25.0
     - a0=0 s=0 a1=0
     - sg13g2_mux2_1
     - 24.4
     - a0=0 s=0 a1=0
     - 1.03
   * - rhbd_nand2_x1
     - 1, pulled down
     - 20.7
     - a=0 b=1
     - sg13g2_nand2_1
     - 19.5
     - a=0 b=1
     - 1.06
   * - rhbd_nand2_x1
     - 0, pulled up
     - 16.4
     - a=1 b=1
     - sg13g2_nand2_1
     - 15.1
     - a=1 b=1
     - 1.08
   * - rhbd_nand3_x1
     - 1, pulled down
     - 21.3
     - a=0 b=1 c=1
     - sg13g2_nand3_1
     - 20.4
     - a=0 b=1 c=1
     - 1.05
   * - rhbd_nand3_x1
     - 0, pulled up
     - 13.6
     - a=1 b=1 c=1
     - sg13g2_nand3_1
     - 12.9
     - a=1 b=1 c=1
     - 1.06
   * - rhbd_nor2_x1
     - 1, pulled down
     - 12.9
     - a=0 b=0
     - sg13g2_nor2_1
     - 12.1
     - a=0 b=0
     - 1.06
   * - rhbd_nor2_x1
     - 0, pulled up
     - 23.9
     - a=0 b=1
     - sg13g2_nor2_1
     - 23.1
     - a=0 b=1
     - 1.04
   * - rhbd_nor3_x1
     - 1, pulled down
     - 11.2
     - a=0 b=0 c=0
     - sg13g2_nor3_1
     - 10.5
     - a=0 b=0 c=0
     - 1.07
   * - rhbd_nor3_x1
     - 0, pulled up
     - 25.9
     - a=0 b=0 c=1
     - sg13g2_nor3_1
     - 24.8
     - a=0 b=0 c=1
     - 1.05
   * - rhbd_oai21_x1
     - 1, pulled down
     - 12.3
     - a1=0 a2=0 b1=1
     - sg13g2_o21ai_1
     - 11.3
     - a1=0 a2=0 b1=1
     - 1.08
   * - rhbd_oai21_x1
     - 0, pulled up
     - 16.0
     - a1=0 a2=1 b1=1
     - sg13g2_o21ai_1
     - 14.9
     - a1=0 a2=1 b1=1
     - 1.07
   * - rhbd_tiehi
     - 1, pulled down
     - 22.3
     - none
     - sg13g2_tiehi
     - 18.4
     - none
     - 1.21
   * - rhbd_tielo
     - 0, pulled up
     - 27.4
     - none
     - sg13g2_tielo
     - 26.2
     - none
     - 1.05
   * - rhbd_xnor2_x1
     - 1, pulled down
     - 12.7
     - a=0 b=0
     - sg13g2_xnor2_1
     - 12.3
     - a=0 b=0
     - 1.04
   * - rhbd_xnor2_x1
     - 0, pulled up
     - 16.1
     - a=0 b=1
     - sg13g2_xnor2_1
     - 15.7
     - a=0 b=1
     - 1.03
   * - rhbd_xor2_x1
     - 1, pulled down
     - 13.5
     - a=1 b=0
     - sg13g2_xor2_1
     - 12.5
     - a=1 b=0
     - 1.07
   * - rhbd_xor2_x1
     - 0, pulled up
     - 16.3
     - a=1 b=1
     - sg13g2_xor2_1
     - 15.3
     - a=1 b=1
     - 1.06
