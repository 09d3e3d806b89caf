* make model-fit, signoff 1.6c, design 4869a253b5267af5, model 6034750ccd25a557
* hp_ota model parameters, fitted by views/fit.py

* tt: tail drops 10 % at 1.3871 V; exponents from ac at 1.087, 1.187, 1.987, 2.087 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_tt hp_ota
+ gm1=0.0001536
+ r1=2.399e+06
+ c1=1.5e-13
+ irise=1.816e-05
+ ifall=2.164e-05
+ vos=-0.0004828
+ cin=2.249e-13
+ vref=1
+ lambda=0.2584
+ vtail=2.249
+ wtail=0.06496
+ alpha=0.8238
+ gamma=-0.3479
+ cc=1.21e-12
+ rz=3507
+ gm6=0.0006007
+ r2=2.329e+04
+ co=2e-13
+ i7=6.323e-05
+ alow=0.004934
+ ahigh=0.1501
+ nlow=0.5255
+ nhigh=2.012
+ kbias=0.0003432
+ vtbias=0.9161
+ itail=1.897e-05
+ irest=1.974e-05
+ white=3.692e-16
+ flicker=1.85e-11
* tt_cold: tail drops 10 % at 1.3303 V; exponents from ac at 1.03, 1.13, 1.93, 2.03 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_tt_cold hp_ota
+ gm1=0.0001704
+ r1=2.3e+06
+ c1=1.5e-13
+ irise=1.721e-05
+ ifall=2.069e-05
+ vos=-0.0003819
+ cin=2.23e-13
+ vref=1
+ lambda=0.3021
+ vtail=2.138
+ wtail=0.0565
+ alpha=0.8624
+ gamma=-0.1875
+ cc=1.21e-12
+ rz=3432
+ gm6=0.0007454
+ r2=2.1e+04
+ co=2e-13
+ i7=6.089e-05
+ alow=0.004871
+ ahigh=0.1662
+ nlow=0.5045
+ nhigh=2.267
+ kbias=0.000464
+ vtbias=1.043
+ itail=1.749e-05
+ irest=2.106e-05
+ white=2.845e-16
+ flicker=1.843e-11
* tt_hot: tail drops 10 % at 1.4631 V; exponents from ac at 1.163, 1.263, 2.063, 2.163 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_tt_hot hp_ota
+ gm1=0.0001372
+ r1=2.38e+06
+ c1=1.5e-13
+ irise=1.944e-05
+ ifall=2.277e-05
+ vos=-0.0006696
+ cin=2.283e-13
+ vref=1
+ lambda=0.2168
+ vtail=2.408
+ wtail=0.07793
+ alpha=0.7933
+ gamma=-0.6357
+ cc=1.21e-12
+ rz=3668
+ gm6=0.0004727
+ r2=2.619e+04
+ co=2e-13
+ i7=6.618e-05
+ alow=0.004935
+ ahigh=0.1483
+ nlow=0.5405
+ nhigh=1.866
+ kbias=0.0002358
+ vtbias=0.7297
+ itail=2.076e-05
+ irest=1.846e-05
+ white=4.971e-16
+ flicker=1.857e-11
* ss: tail drops 10 % at 1.3934 V; exponents from ac at 1.093, 1.193, 1.993, 2.093 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ss hp_ota
+ gm1=0.0001493
+ r1=1.812e+06
+ c1=1.5e-13
+ irise=1.766e-05
+ ifall=2.1e-05
+ vos=-0.0004299
+ cin=2.238e-13
+ vref=1
+ lambda=0.252
+ vtail=2.209
+ wtail=0.06535
+ alpha=0.7726
+ gamma=0.5328
+ cc=1.21e-12
+ rz=3480
+ gm6=0.0005793
+ r2=2.516e+04
+ co=2e-13
+ i7=6.336e-05
+ alow=0.00493
+ ahigh=0.1384
+ nlow=0.5532
+ nhigh=1.696
+ kbias=0.0003335
+ vtbias=0.9672
+ itail=1.88e-05
+ irest=1.799e-05
+ white=3.728e-16
+ flicker=1.815e-11
* ss_cold, least icmr_high: tail drops 10 % at 1.3356 V; exponents from ac at 1.036, 1.136, 1.936, 2.036 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ss_cold hp_ota
+ gm1=0.0001655
+ r1=1.746e+06
+ c1=1.5e-13
+ irise=1.673e-05
+ ifall=2.01e-05
+ vos=-0.0003076
+ cin=2.218e-13
+ vref=1
+ lambda=0.2947
+ vtail=2.097
+ wtail=0.05682
+ alpha=0.8197
+ gamma=0.3493
+ cc=1.21e-12
+ rz=3406
+ gm6=0.0007177
+ r2=2.261e+04
+ co=2e-13
+ i7=6.098e-05
+ alow=0.004931
+ ahigh=0.1564
+ nlow=0.531
+ nhigh=1.934
+ kbias=0.0004487
+ vtbias=1.094
+ itail=1.735e-05
+ irest=1.921e-05
+ white=2.872e-16
+ flicker=1.812e-11
* ss_hot: tail drops 10 % at 1.4706 V; exponents from ac at 1.171, 1.271, 2.071, 2.171 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ss_hot hp_ota
+ gm1=0.0001331
+ r1=1.843e+06
+ c1=1.5e-13
+ irise=1.893e-05
+ ifall=2.208e-05
+ vos=-0.0006374
+ cin=2.274e-13
+ vref=1
+ lambda=0.2115
+ vtail=2.368
+ wtail=0.07846
+ alpha=0.7495
+ gamma=0.7857
+ cc=1.21e-12
+ rz=3640
+ gm6=0.0004568
+ r2=2.838e+04
+ co=2e-13
+ i7=6.625e-05
+ alow=0.004932
+ ahigh=0.1394
+ nlow=0.564
+ nhigh=1.621
+ kbias=0.00023
+ vtbias=0.7812
+ itail=2.054e-05
+ irest=1.678e-05
+ white=5.028e-16
+ flicker=1.826e-11
* ff: tail drops 10 % at 1.381 V; exponents from ac at 1.081, 1.181, 1.981, 2.081 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ff hp_ota
+ gm1=0.0001584
+ r1=2.313e+06
+ c1=1.5e-13
+ irise=1.873e-05
+ ifall=2.231e-05
+ vos=-0.0006465
+ cin=2.265e-13
+ vref=1
+ lambda=0.2647
+ vtail=2.294
+ wtail=0.06449
+ alpha=0.8495
+ gamma=-0.3662
+ cc=1.21e-12
+ rz=3534
+ gm6=0.0006171
+ r2=2.162e+04
+ co=2e-13
+ i7=6.339e-05
+ alow=0.004934
+ ahigh=0.1684
+ nlow=0.5177
+ nhigh=2.275
+ kbias=0.0003513
+ vtbias=0.8644
+ itail=1.919e-05
+ irest=2.16e-05
+ white=3.639e-16
+ flicker=1.882e-11
* ff_cold: tail drops 10 % at 1.325 V; exponents from ac at 1.025, 1.125, 1.925, 2.025 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ff_cold hp_ota
+ gm1=0.0001758
+ r1=2.224e+06
+ c1=1.5e-13
+ irise=1.778e-05
+ ifall=2.134e-05
+ vos=-0.000537
+ cin=2.247e-13
+ vref=1
+ lambda=0.3095
+ vtail=2.183
+ wtail=0.05604
+ alpha=0.9086
+ gamma=-0.211
+ cc=1.21e-12
+ rz=3458
+ gm6=0.000771
+ r2=1.951e+04
+ co=2e-13
+ i7=6.097e-05
+ alow=0.004874
+ ahigh=0.1971
+ nlow=0.4889
+ nhigh=2.72
+ kbias=0.0004769
+ vtbias=0.9919
+ itail=1.766e-05
+ irest=2.305e-05
+ white=2.8e-16
+ flicker=1.869e-11
* ff_hot: tail drops 10 % at 1.4559 V; exponents from ac at 1.156, 1.256, 2.056, 2.156 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ff_hot hp_ota
+ gm1=0.0001415
+ r1=2.268e+06
+ c1=1.5e-13
+ irise=2.003e-05
+ ifall=2.35e-05
+ vos=-0.0008559
+ cin=2.298e-13
+ vref=1
+ lambda=0.2221
+ vtail=2.453
+ wtail=0.07747
+ alpha=0.8078
+ gamma=-0.6546
+ cc=1.21e-12
+ rz=3696
+ gm6=0.0004838
+ r2=2.426e+04
+ co=2e-13
+ i7=6.65e-05
+ alow=0.004933
+ ahigh=0.1653
+ nlow=0.5412
+ nhigh=2.009
+ kbias=0.0002418
+ vtbias=0.678
+ itail=2.103e-05
+ irest=2.024e-05
+ white=4.899e-16
+ flicker=1.89e-11
* sf: tail drops 10 % at 1.3747 V; exponents from ac at 1.075, 1.175, 1.975, 2.075 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_sf hp_ota
+ gm1=0.0001469
+ r1=2.557e+06
+ c1=1.5e-13
+ irise=1.724e-05
+ ifall=2.069e-05
+ vos=-0.0007446
+ cin=2.242e-13
+ vref=1
+ lambda=0.2628
+ vtail=2.165
+ wtail=0.06504
+ alpha=0.7887
+ gamma=-0.2333
+ cc=1.21e-12
+ rz=3507
+ gm6=0.0005853
+ r2=2.385e+04
+ co=2e-13
+ i7=6.305e-05
+ alow=0.004933
+ ahigh=0.1432
+ nlow=0.5329
+ nhigh=1.949
+ kbias=0.0003372
+ vtbias=1.01
+ itail=1.853e-05
+ irest=1.766e-05
+ white=3.863e-16
+ flicker=1.906e-11
* sf_cold: tail drops 10 % at 1.319 V; exponents from ac at 1.019, 1.119, 1.919, 2.019 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_sf_cold hp_ota
+ gm1=0.000162
+ r1=2.478e+06
+ c1=1.5e-13
+ irise=1.623e-05
+ ifall=1.968e-05
+ vos=-0.0006371
+ cin=2.222e-13
+ vref=1
+ lambda=0.3081
+ vtail=2.054
+ wtail=0.05657
+ alpha=0.8341
+ gamma=-0.07822
+ cc=1.21e-12
+ rz=3432
+ gm6=0.0007263
+ r2=2.154e+04
+ co=2e-13
+ i7=6.083e-05
+ alow=0.004935
+ ahigh=0.1584
+ nlow=0.5073
+ nhigh=2.155
+ kbias=0.0004578
+ vtbias=1.138
+ itail=1.705e-05
+ irest=1.872e-05
+ white=2.986e-16
+ flicker=1.897e-11
* sf_hot: tail drops 10 % at 1.4496 V; exponents from ac at 1.15, 1.25, 2.05, 2.15 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_sf_hot hp_ota
+ gm1=0.0001317
+ r1=2.439e+06
+ c1=1.5e-13
+ irise=1.851e-05
+ ifall=2.185e-05
+ vos=-0.0009651
+ cin=2.275e-13
+ vref=1
+ lambda=0.2202
+ vtail=2.323
+ wtail=0.07797
+ alpha=0.7648
+ gamma=-0.5471
+ cc=1.21e-12
+ rz=3668
+ gm6=0.0004601
+ r2=2.686e+04
+ co=2e-13
+ i7=6.603e-05
+ alow=0.004932
+ ahigh=0.1525
+ nlow=0.5565
+ nhigh=1.726
+ kbias=0.0002322
+ vtbias=0.8238
+ itail=2.029e-05
+ irest=1.664e-05
+ white=5.189e-16
+ flicker=1.915e-11
* fs: tail drops 10 % at 1.3988 V; exponents from ac at 1.099, 1.199, 1.999, 2.099 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_fs hp_ota
+ gm1=0.0001608
+ r1=2.216e+06
+ c1=1.5e-13
+ irise=1.914e-05
+ ifall=2.265e-05
+ vos=-0.0002104
+ cin=2.257e-13
+ vref=1
+ lambda=0.2536
+ vtail=2.333
+ wtail=0.065
+ alpha=0.8443
+ gamma=-0.467
+ cc=1.21e-12
+ rz=3507
+ gm6=0.0006166
+ r2=2.274e+04
+ co=2e-13
+ i7=6.347e-05
+ alow=0.004935
+ ahigh=0.1575
+ nlow=0.5182
+ nhigh=2.069
+ kbias=0.0003463
+ vtbias=0.8213
+ itail=1.944e-05
+ irest=2.189e-05
+ white=3.526e-16
+ flicker=1.794e-11
* fs_cold: tail drops 10 % at 1.3408 V; exponents from ac at 1.041, 1.141, 1.941, 2.041 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_fs_cold hp_ota
+ gm1=0.0001794
+ r1=2.115e+06
+ c1=1.5e-13
+ irise=1.825e-05
+ ifall=2.177e-05
+ vos=-0.0001165
+ cin=2.239e-13
+ vref=1
+ lambda=0.2963
+ vtail=2.222
+ wtail=0.05643
+ alpha=0.9069
+ gamma=-0.2906
+ cc=1.21e-12
+ rz=3432
+ gm6=0.0007673
+ r2=2.043e+04
+ co=2e-13
+ i7=6.098e-05
+ alow=0.004936
+ ahigh=0.1828
+ nlow=0.4974
+ nhigh=2.407
+ kbias=0.0004704
+ vtbias=0.9489
+ itail=1.794e-05
+ irest=2.35e-05
+ white=2.709e-16
+ flicker=1.789e-11
* fs_hot: tail drops 10 % at 1.476 V; exponents from ac at 1.176, 1.276, 2.076, 2.176 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_fs_hot hp_ota
+ gm1=0.0001429
+ r1=2.229e+06
+ c1=1.5e-13
+ irise=2.042e-05
+ ifall=2.376e-05
+ vos=-0.0003751
+ cin=2.292e-13
+ vref=1
+ lambda=0.2123
+ vtail=2.491
+ wtail=0.07833
+ alpha=0.7963
+ gamma=-0.7764
+ cc=1.21e-12
+ rz=3668
+ gm6=0.000485
+ r2=2.558e+04
+ co=2e-13
+ i7=6.656e-05
+ alow=0.004937
+ ahigh=0.1537
+ nlow=0.5295
+ nhigh=1.981
+ kbias=0.0002384
+ vtbias=0.6351
+ itail=2.126e-05
+ irest=2.034e-05
+ white=4.756e-16
+ flicker=1.8e-11
* ss_hot_rclow: tail drops 10 % at 1.4706 V; exponents from ac at 1.171, 1.271, 2.071, 2.171 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ss_hot_rclow hp_ota
+ gm1=0.0001318
+ r1=1.899e+06
+ c1=1.5e-13
+ irise=1.872e-05
+ ifall=2.223e-05
+ vos=-0.000694
+ cin=2.286e-13
+ vref=1
+ lambda=0.2114
+ vtail=2.368
+ wtail=0.07847
+ alpha=0.6849
+ gamma=0.7187
+ cc=1.044e-12
+ rz=3122
+ gm6=0.0004321
+ r2=2.84e+04
+ co=2e-13
+ i7=6.63e-05
+ alow=0.004932
+ ahigh=0.139
+ nlow=0.5638
+ nhigh=1.596
+ kbias=0.00023
+ vtbias=0.7812
+ itail=2.054e-05
+ irest=1.684e-05
+ white=4.781e-16
+ flicker=1.709e-11
* fs_hot_rclow: tail drops 10 % at 1.476 V; exponents from ac at 1.176, 1.276, 2.076, 2.176 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_fs_hot_rclow hp_ota
+ gm1=0.0001416
+ r1=2.283e+06
+ c1=1.5e-13
+ irise=2.018e-05
+ ifall=2.389e-05
+ vos=-0.0004168
+ cin=2.305e-13
+ vref=1
+ lambda=0.2122
+ vtail=2.491
+ wtail=0.07838
+ alpha=0.7295
+ gamma=-0.8249
+ cc=1.044e-12
+ rz=3146
+ gm6=0.0004575
+ r2=2.56e+04
+ co=2e-13
+ i7=6.659e-05
+ alow=0.004936
+ ahigh=0.1533
+ nlow=0.5339
+ nhigh=1.944
+ kbias=0.0002384
+ vtbias=0.6351
+ itail=2.126e-05
+ irest=2.039e-05
+ white=4.516e-16
+ flicker=1.675e-11
* ss_hot_rchigh: tail drops 10 % at 1.4706 V; exponents from ac at 1.171, 1.271, 2.071, 2.171 V
* gain against the output level fitted at 0.3385, 0.5769, 0.8154, 1.0538, 1.2923, 1.5308, 1.6500, 1.7692, 2.0077, 2.2462, 2.4846, 2.7231, 2.9615 V
.model hp_ota_ss_hot_rchigh hp_ota
+ gm1=0.0001339
+ r1=1.799e+06
+ c1=1.5e-13
+ irise=1.922e-05
+ ifall=2.212e-05
+ vos=-0.0006033
+ cin=2.268e-13
+ vref=1
+ lambda=0.2115
+ vtail=2.368
+ wtail=0.07846
+ alpha=0.8018
+ gamma=0.8337
+ cc=1.391e-12
+ rz=4132
+ gm6=0.0004764
+ r2=2.836e+04
+ co=2e-13
+ i7=6.621e-05
+ alow=0.004932
+ ahigh=0.1397
+ nlow=0.5641
+ nhigh=1.639
+ kbias=0.00023
+ vtbias=0.7812
+ itail=2.054e-05
+ irest=1.673e-05
+ white=5.25e-16
+ flicker=1.986e-11
