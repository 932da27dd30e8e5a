.. Written by rhbd.compare from lib/ and the kit's sg13g2_stdcell Liberty. Do not edit.

rhbd_antenna beside sg13g2_antennanp.

.. list-table:: rhbd_antenna and sg13g2_antennanp
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 11.3
     - 5.44
     - 2.07
     - 11.3
     - 5.44
     - 2.07
   * - Leakage (pW)
     - 51
     - 4.32
     - 11.80
     - 366
     - 3.57
     - 102.55
   * - A capacitance (fF)
     - 2.01
     - 1.08
     - 1.86
     - 2.26
     - 1.12
     - 2.02

rhbd_aoi21_x1 beside sg13g2_a21oi_1.

.. list-table:: rhbd_aoi21_x1 and sg13g2_a21oi_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 22.6
     - 9.07
     - 2.49
     - 22.6
     - 9.07
     - 2.49
   * - Leakage (pW)
     - 105
     - 114
     - 0.91
     - 434
     - 439
     - 0.99
   * - A1 capacitance (fF)
     - 3.54
     - 3.01
     - 1.17
     - 3.41
     - 2.82
     - 1.21
   * - A2 capacitance (fF)
     - 3.49
     - 3.05
     - 1.14
     - 3.35
     - 2.83
     - 1.19
   * - B1 capacitance (fF)
     - 3.98
     - 2.88
     - 1.38
     - 3.86
     - 2.72
     - 1.42
   * - A1 to Y rise delay (ps)
     - 209
     - 211
     - 0.99
     - 314
     - 312
     - 1.01
   * - A1 to Y fall delay (ps)
     - 164
     - 176
     - 0.93
     - 249
     - 258
     - 0.96
   * - A1 to Y rise transition (ps)
     - 215
     - 210
     - 1.03
     - 335
     - 323
     - 1.04
   * - A1 to Y fall transition (ps)
     - 154
     - 155
     - 0.99
     - 255
     - 247
     - 1.03
   * - A1 to Y rise plus fall energy (fJ)
     - 8.84
     - 7.57
     - 1.17
     - 7.32
     - 6.2
     - 1.18

rhbd_buf_x2 beside sg13g2_buf_2.

.. list-table:: rhbd_buf_x2 and sg13g2_buf_2
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 22.6
     - 9.07
     - 2.49
     - 22.6
     - 9.07
     - 2.49
   * - Leakage (pW)
     - 167
     - 182
     - 0.92
     - 873
     - 882
     - 0.99
   * - A capacitance (fF)
     - 3.07
     - 2.62
     - 1.17
     - 2.96
     - 2.45
     - 1.21
   * - A to X rise delay (ps)
     - 124
     - 128
     - 0.97
     - 177
     - 182
     - 0.97
   * - A to X fall delay (ps)
     - 126
     - 128
     - 0.98
     - 179
     - 180
     - 0.99
   * - A to X rise transition (ps)
     - 60.4
     - 60.6
     - 1.00
     - 94.2
     - 91.9
     - 1.02
   * - A to X fall transition (ps)
     - 51
     - 49.9
     - 1.02
     - 83.2
     - 78.9
     - 1.05
   * - A to X rise plus fall energy (fJ)
     - 22.7
     - 19.4
     - 1.17
     - 18.6
     - 15.4
     - 1.20

rhbd_dffdice_x1 beside sg13g2_dfrbp_1.

.. list-table:: rhbd_dffdice_x1 and sg13g2_dfrbp_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 262
     - 52.6
     - 4.99
     - 262
     - 52.6
     - 4.99
   * - Leakage (pW)
     - 1892
     - 567
     - 3.34
     - 10314
     - 2634
     - 3.92
   * - CLK capacitance (fF)
     - 3.32
     - 2.8
     - 1.19
     - 3.2
     - 2.61
     - 1.23
   * - D capacitance (fF)
     - 3.52
     - 1.55
     - 2.27
     - 3.45
     - 1.46
     - 2.36
   * - D setup to CLK, D rise (ps)
     - 270
     - 126
     - 2.15
     - 452
     - 205
     - 2.20
   * - D setup to CLK, D fall (ps)
     - 599
     - 123
     - 4.86
     - 830
     - 191
     - 4.34
   * - D hold to CLK, D rise (ps)
     - -174
     - -68.8
     - 2.53
     - -277
     - -109
     - 2.54
   * - D hold to CLK, D fall (ps)
     - -463
     - -40.8
     - 11.37
     - -598
     - -55.3
     - 10.80
   * - CLK to Q rise delay (ps)
     - 381
     - 287
     - 1.33
     - 591
     - 429
     - 1.38
   * - CLK to Q fall delay (ps)
     - 391
     - 262
     - 1.49
     - 598
     - 398
     - 1.50
   * - CLK to Q rise transition (ps)
     - 112
     - 103
     - 1.09
     - 174
     - 160
     - 1.09
   * - CLK to Q fall transition (ps)
     - 98.9
     - 79
     - 1.25
     - 162
     - 130
     - 1.24
   * - CLK to Q rise plus fall energy (fJ)
     - 112
     - 93.9
     - 1.19
     - 87.2
     - 75
     - 1.16

rhbd_dffdicecom_x1 beside sg13g2_dfrbp_1.

.. list-table:: rhbd_dffdicecom_x1 and sg13g2_dfrbp_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 229
     - 52.6
     - 4.34
     - 229
     - 52.6
     - 4.34
   * - Leakage (pW)
     - 1892
     - 567
     - 3.34
     - 10313
     - 2634
     - 3.92
   * - CLK capacitance (fF)
     - 3.71
     - 2.8
     - 1.33
     - 3.59
     - 2.61
     - 1.37
   * - D capacitance (fF)
     - 3.71
     - 1.55
     - 2.40
     - 3.58
     - 1.46
     - 2.45
   * - D setup to CLK, D rise (ps)
     - 186
     - 126
     - 1.48
     - 307
     - 205
     - 1.50
   * - D setup to CLK, D fall (ps)
     - 533
     - 123
     - 4.33
     - 731
     - 191
     - 3.82
   * - D hold to CLK, D rise (ps)
     - -148
     - -68.8
     - 2.15
     - -231
     - -109
     - 2.12
   * - D hold to CLK, D fall (ps)
     - -427
     - -40.8
     - 10.48
     - -548
     - -55.3
     - 9.90
   * - CLK to Q rise delay (ps)
     - 377
     - 287
     - 1.32
     - 584
     - 429
     - 1.36
   * - CLK to Q fall delay (ps)
     - 390
     - 262
     - 1.49
     - 596
     - 398
     - 1.50
   * - CLK to Q rise transition (ps)
     - 110
     - 103
     - 1.07
     - 171
     - 160
     - 1.07
   * - CLK to Q fall transition (ps)
     - 97.4
     - 79
     - 1.23
     - 159
     - 130
     - 1.23
   * - CLK to Q rise plus fall energy (fJ)
     - 112
     - 93.9
     - 1.20
     - 87.4
     - 75
     - 1.16

rhbd_inv_x1 beside sg13g2_inv_1.

.. list-table:: rhbd_inv_x1 and sg13g2_inv_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 11.3
     - 5.44
     - 2.07
     - 11.3
     - 5.44
     - 2.07
   * - Leakage (pW)
     - 58
     - 63
     - 0.92
     - 303
     - 307
     - 0.99
   * - A capacitance (fF)
     - 3.32
     - 2.87
     - 1.16
     - 3.2
     - 2.7
     - 1.18
   * - A to Y rise delay (ps)
     - 116
     - 127
     - 0.91
     - 161
     - 172
     - 0.93
   * - A to Y fall delay (ps)
     - 104
     - 118
     - 0.88
     - 145
     - 162
     - 0.89
   * - A to Y rise transition (ps)
     - 103
     - 110
     - 0.93
     - 158
     - 159
     - 0.99
   * - A to Y fall transition (ps)
     - 77.3
     - 88.9
     - 0.87
     - 126
     - 132
     - 0.95
   * - A to Y rise plus fall energy (fJ)
     - 3.82
     - 3.46
     - 1.10
     - 3.24
     - 2.97
     - 1.09

rhbd_inv_x4 beside sg13g2_inv_4.

.. list-table:: rhbd_inv_x4 and sg13g2_inv_4
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 25.4
     - 10.9
     - 2.33
     - 25.4
     - 10.9
     - 2.33
   * - Leakage (pW)
     - 232
     - 252
     - 0.92
     - 1214
     - 1226
     - 0.99
   * - A capacitance (fF)
     - 14.2
     - 11.2
     - 1.26
     - 13.7
     - 10.6
     - 1.30
   * - A to Y rise delay (ps)
     - 65.7
     - 54.2
     - 1.21
     - 85.1
     - 75
     - 1.13
   * - A to Y fall delay (ps)
     - 61.8
     - 52.7
     - 1.17
     - 80.7
     - 72.7
     - 1.11
   * - A to Y rise transition (ps)
     - 44.1
     - 44.3
     - 0.99
     - 54.6
     - 59.3
     - 0.92
   * - A to Y fall transition (ps)
     - 36.7
     - 36.9
     - 1.00
     - 45.4
     - 50.8
     - 0.89
   * - A to Y rise plus fall energy (fJ)
     - 14.5
     - 10.6
     - 1.36
     - 12.2
     - 8.27
     - 1.48

rhbd_nand2_x1 beside sg13g2_nand2_1.

.. list-table:: rhbd_nand2_x1 and sg13g2_nand2_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 16.9
     - 7.26
     - 2.33
     - 16.9
     - 7.26
     - 2.33
   * - Leakage (pW)
     - 73.7
     - 81.2
     - 0.91
     - 312
     - 316
     - 0.99
   * - A capacitance (fF)
     - 3.88
     - 2.89
     - 1.35
     - 3.76
     - 2.72
     - 1.38
   * - B capacitance (fF)
     - 3.89
     - 2.98
     - 1.30
     - 3.76
     - 2.79
     - 1.35
   * - A to Y rise delay (ps)
     - 122
     - 130
     - 0.94
     - 171
     - 175
     - 0.97
   * - A to Y fall delay (ps)
     - 158
     - 166
     - 0.95
     - 238
     - 241
     - 0.99
   * - A to Y rise transition (ps)
     - 109
     - 112
     - 0.98
     - 168
     - 162
     - 1.04
   * - A to Y fall transition (ps)
     - 147
     - 146
     - 1.01
     - 244
     - 232
     - 1.05
   * - A to Y rise plus fall energy (fJ)
     - 6.7
     - 4.41
     - 1.52
     - 5.66
     - 3.7
     - 1.53

rhbd_nor2_x1 beside sg13g2_nor2_1.

.. list-table:: rhbd_nor2_x1 and sg13g2_nor2_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 16.9
     - 7.26
     - 2.33
     - 16.9
     - 7.26
     - 2.33
   * - Leakage (pW)
     - 75.9
     - 82.9
     - 0.91
     - 405
     - 409
     - 0.99
   * - A capacitance (fF)
     - 3.31
     - 3.04
     - 1.09
     - 3.18
     - 2.84
     - 1.12
   * - B capacitance (fF)
     - 3.9
     - 2.92
     - 1.34
     - 3.78
     - 2.76
     - 1.37
   * - A to Y rise delay (ps)
     - 199
     - 204
     - 0.97
     - 299
     - 301
     - 0.99
   * - A to Y fall delay (ps)
     - 109
     - 123
     - 0.88
     - 153
     - 170
     - 0.90
   * - A to Y rise transition (ps)
     - 213
     - 208
     - 1.02
     - 332
     - 321
     - 1.03
   * - A to Y fall transition (ps)
     - 82.6
     - 93.2
     - 0.89
     - 135
     - 139
     - 0.98
   * - A to Y rise plus fall energy (fJ)
     - 7.03
     - 6.31
     - 1.12
     - 5.82
     - 5.13
     - 1.13

rhbd_oai21_x1 beside sg13g2_o21ai_1.

.. list-table:: rhbd_oai21_x1 and sg13g2_o21ai_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 22.6
     - 9.07
     - 2.49
     - 22.6
     - 9.07
     - 2.49
   * - Leakage (pW)
     - 117
     - 127
     - 0.92
     - 488
     - 493
     - 0.99
   * - A1 capacitance (fF)
     - 3.72
     - 3.37
     - 1.10
     - 3.55
     - 3.13
     - 1.13
   * - A2 capacitance (fF)
     - 3.84
     - 3.34
     - 1.15
     - 3.68
     - 3.14
     - 1.17
   * - B1 capacitance (fF)
     - 4.44
     - 3.21
     - 1.38
     - 4.29
     - 3.03
     - 1.42
   * - A1 to Y rise delay (ps)
     - 252
     - 256
     - 0.99
     - 375
     - 374
     - 1.00
   * - A1 to Y fall delay (ps)
     - 168
     - 177
     - 0.95
     - 260
     - 268
     - 0.97
   * - A1 to Y rise transition (ps)
     - 271
     - 262
     - 1.03
     - 414
     - 397
     - 1.04
   * - A1 to Y fall transition (ps)
     - 153
     - 155
     - 0.99
     - 256
     - 252
     - 1.02
   * - A1 to Y rise plus fall energy (fJ)
     - 10.3
     - 9.73
     - 1.06
     - 8.38
     - 7.83
     - 1.07

rhbd_tiehi beside sg13g2_tiehi.

.. list-table:: rhbd_tiehi and sg13g2_tiehi
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 11.3
     - 7.26
     - 1.56
     - 11.3
     - 7.26
     - 1.56
   * - Leakage (pW)
     - 14.3
     - 58.1
     - 0.25
     - 5.06
     - 14.3
     - 0.35

rhbd_tielo beside sg13g2_tielo.

.. list-table:: rhbd_tielo and sg13g2_tielo
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 11.3
     - 7.26
     - 1.56
     - 11.3
     - 7.26
     - 1.56
   * - Leakage (pW)
     - 17.5
     - 57.8
     - 0.30
     - 3.91
     - 12.6
     - 0.31
