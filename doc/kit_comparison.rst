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

rhbd_buf_x4 beside sg13g2_buf_4.

.. list-table:: rhbd_buf_x4 and sg13g2_buf_4
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 33.9
     - 14.5
     - 2.33
     - 33.9
     - 14.5
     - 2.33
   * - Leakage (pW)
     - 310
     - 337
     - 0.92
     - 1637
     - 1653
     - 0.99
   * - A capacitance (fF)
     - 4.28
     - 3.7
     - 1.16
     - 4.13
     - 3.46
     - 1.19
   * - A to X rise delay (ps)
     - 122
     - 131
     - 0.93
     - 172
     - 183
     - 0.94
   * - A to X fall delay (ps)
     - 110
     - 116
     - 0.95
     - 152
     - 159
     - 0.96
   * - A to X rise transition (ps)
     - 39.8
     - 43.2
     - 0.92
     - 62.3
     - 64.5
     - 0.97
   * - A to X fall transition (ps)
     - 33.6
     - 35
     - 0.96
     - 53.7
     - 53.4
     - 1.01
   * - A to X rise plus fall energy (fJ)
     - 37
     - 36.1
     - 1.03
     - 30
     - 28.3
     - 1.06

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

rhbd_inv_x2 beside sg13g2_inv_2.

.. list-table:: rhbd_inv_x2 and sg13g2_inv_2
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
     - 116
     - 126
     - 0.92
     - 607
     - 613
     - 0.99
   * - A capacitance (fF)
     - 6.79
     - 5.67
     - 1.20
     - 6.55
     - 5.34
     - 1.23
   * - A to Y rise delay (ps)
     - 83
     - 79.2
     - 1.05
     - 109
     - 108
     - 1.01
   * - A to Y fall delay (ps)
     - 77
     - 74.8
     - 1.03
     - 101
     - 103
     - 0.98
   * - A to Y rise transition (ps)
     - 60
     - 66.4
     - 0.90
     - 84.2
     - 92.3
     - 0.91
   * - A to Y fall transition (ps)
     - 47.4
     - 54.2
     - 0.87
     - 68
     - 77.5
     - 0.88
   * - A to Y rise plus fall energy (fJ)
     - 6.41
     - 5.58
     - 1.15
     - 5.43
     - 4.53
     - 1.20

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
     - 22.6
     - 10.9
     - 2.07
     - 22.6
     - 10.9
     - 2.07
   * - Leakage (pW)
     - 232
     - 252
     - 0.92
     - 1214
     - 1226
     - 0.99
   * - A capacitance (fF)
     - 13.6
     - 11.2
     - 1.21
     - 13.1
     - 10.6
     - 1.24
   * - A to Y rise delay (ps)
     - 64
     - 54.2
     - 1.18
     - 83
     - 75
     - 1.11
   * - A to Y fall delay (ps)
     - 60.4
     - 52.7
     - 1.15
     - 78.8
     - 72.7
     - 1.08
   * - A to Y rise transition (ps)
     - 43.3
     - 44.3
     - 0.98
     - 52.8
     - 59.3
     - 0.89
   * - A to Y fall transition (ps)
     - 36.1
     - 36.9
     - 0.98
     - 44.1
     - 50.8
     - 0.87
   * - A to Y rise plus fall energy (fJ)
     - 12.2
     - 10.6
     - 1.15
     - 10.2
     - 8.27
     - 1.23

rhbd_mux2_x1 beside sg13g2_mux2_1.

.. list-table:: rhbd_mux2_x1 and sg13g2_mux2_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 33.9
     - 18.1
     - 1.87
     - 33.9
     - 18.1
     - 1.87
   * - Leakage (pW)
     - 225
     - 246
     - 0.91
     - 1044
     - 1057
     - 0.99
   * - A0 capacitance (fF)
     - 3.52
     - 2.78
     - 1.26
     - 3.4
     - 2.59
     - 1.31
   * - A1 capacitance (fF)
     - 3.5
     - 2.88
     - 1.21
     - 3.39
     - 2.7
     - 1.26
   * - S capacitance (fF)
     - 6.42
     - 5.05
     - 1.27
     - 6.2
     - 4.64
     - 1.34
   * - A0 to X rise delay (ps)
     - 177
     - 183
     - 0.97
     - 264
     - 268
     - 0.98
   * - A0 to X fall delay (ps)
     - 199
     - 204
     - 0.97
     - 301
     - 302
     - 1.00
   * - A0 to X rise transition (ps)
     - 108
     - 107
     - 1.01
     - 168
     - 165
     - 1.02
   * - A0 to X fall transition (ps)
     - 92.6
     - 93
     - 1.00
     - 151
     - 150
     - 1.01
   * - A0 to X rise plus fall energy (fJ)
     - 18.5
     - 17.6
     - 1.05
     - 15.2
     - 13.4
     - 1.13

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

rhbd_nand3_x1 beside sg13g2_nand3_1.

.. list-table:: rhbd_nand3_x1 and sg13g2_nand3_1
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
     - 77.7
     - 87.2
     - 0.89
     - 246
     - 251
     - 0.98
   * - A capacitance (fF)
     - 3.98
     - 2.88
     - 1.38
     - 3.87
     - 2.72
     - 1.42
   * - B capacitance (fF)
     - 3.48
     - 3.01
     - 1.16
     - 3.36
     - 2.82
     - 1.19
   * - C capacitance (fF)
     - 3.39
     - 2.98
     - 1.14
     - 3.26
     - 2.79
     - 1.17
   * - A to Y rise delay (ps)
     - 124
     - 132
     - 0.94
     - 173
     - 179
     - 0.97
   * - A to Y fall delay (ps)
     - 211
     - 217
     - 0.97
     - 331
     - 329
     - 1.00
   * - A to Y rise transition (ps)
     - 111
     - 115
     - 0.96
     - 171
     - 168
     - 1.02
   * - A to Y fall transition (ps)
     - 218
     - 214
     - 1.02
     - 361
     - 348
     - 1.04
   * - A to Y rise plus fall energy (fJ)
     - 7.47
     - 5.71
     - 1.31
     - 6.33
     - 4.8
     - 1.32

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

rhbd_nor3_x1 beside sg13g2_nor3_1.

.. list-table:: rhbd_nor3_x1 and sg13g2_nor3_1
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
     - 86.2
     - 95.1
     - 0.91
     - 440
     - 471
     - 0.93
   * - A capacitance (fF)
     - 3.51
     - 3.01
     - 1.17
     - 3.38
     - 2.81
     - 1.20
   * - B capacitance (fF)
     - 3.58
     - 3.02
     - 1.19
     - 3.46
     - 2.83
     - 1.22
   * - C capacitance (fF)
     - 4.17
     - 2.9
     - 1.44
     - 4.05
     - 2.74
     - 1.48
   * - A to Y rise delay (ps)
     - 299
     - 303
     - 0.99
     - 460
     - 461
     - 1.00
   * - A to Y fall delay (ps)
     - 110
     - 126
     - 0.88
     - 156
     - 174
     - 0.90
   * - A to Y rise transition (ps)
     - 335
     - 323
     - 1.04
     - 522
     - 502
     - 1.04
   * - A to Y fall transition (ps)
     - 84.3
     - 95.2
     - 0.89
     - 138
     - 142
     - 0.97
   * - A to Y rise plus fall energy (fJ)
     - 10.2
     - 9.92
     - 1.02
     - 7.94
     - 8.05
     - 0.99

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

rhbd_xnor2_x1 beside sg13g2_xnor2_1.

.. list-table:: rhbd_xnor2_x1 and sg13g2_xnor2_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 28.2
     - 14.5
     - 1.94
     - 28.2
     - 14.5
     - 1.94
   * - Leakage (pW)
     - 178
     - 195
     - 0.91
     - 847
     - 857
     - 0.99
   * - A capacitance (fF)
     - 5.93
     - 5.62
     - 1.06
     - 5.71
     - 5.2
     - 1.10
   * - B capacitance (fF)
     - 5.55
     - 5.09
     - 1.09
     - 5.38
     - 4.79
     - 1.12
   * - A to Y rise delay (ps)
     - 210
     - 219
     - 0.96
     - 315
     - 324
     - 0.97
   * - A to Y fall delay (ps)
     - 205
     - 181
     - 1.14
     - 311
     - 270
     - 1.15
   * - A to Y rise transition (ps)
     - 222
     - 221
     - 1.01
     - 345
     - 342
     - 1.01
   * - A to Y fall transition (ps)
     - 150
     - 155
     - 0.97
     - 248
     - 248
     - 1.00
   * - A to Y rise plus fall energy (fJ)
     - 21.2
     - 15.2
     - 1.40
     - 16.9
     - 12.1
     - 1.39

rhbd_xor2_x1 beside sg13g2_xor2_1.

.. list-table:: rhbd_xor2_x1 and sg13g2_xor2_1
   :header-rows: 1

   * - Figure
     - rhbd tt
     - kit tt
     - ratio
     - rhbd ss
     - kit ss
     - ratio
   * - Area (um2)
     - 28.2
     - 14.5
     - 1.94
     - 28.2
     - 14.5
     - 1.94
   * - Leakage (pW)
     - 167
     - 185
     - 0.90
     - 851
     - 862
     - 0.99
   * - A capacitance (fF)
     - 6.53
     - 5.75
     - 1.14
     - 6.31
     - 5.31
     - 1.19
   * - B capacitance (fF)
     - 5.62
     - 5.14
     - 1.09
     - 5.47
     - 4.84
     - 1.13
   * - A to X rise delay (ps)
     - 249
     - 224
     - 1.11
     - 374
     - 331
     - 1.13
   * - A to X fall delay (ps)
     - 189
     - 176
     - 1.07
     - 289
     - 264
     - 1.10
   * - A to X rise transition (ps)
     - 224
     - 220
     - 1.02
     - 348
     - 338
     - 1.03
   * - A to X fall transition (ps)
     - 154
     - 153
     - 1.00
     - 254
     - 247
     - 1.03
   * - A to X rise plus fall energy (fJ)
     - 25.3
     - 15.6
     - 1.62
     - 20.2
     - 12.5
     - 1.61
