* make model-fit, signoff 1.6c, design e4a66d842c1ee55d, model b830b815ca776eda
* hp_ota model parameters, fitted by views/fit.py

* tt: tail drops 10 % at 1.3871 V; exponents from ac at 1.087, 1.187, 1.987, 2.087 V
.model hp_ota_tt hp_ota
+ gm1=0.0001536
+ r1=2.399e+06
+ c1=1.5e-13
+ irise=1.812e-05
+ ifall=2.133e-05
+ vos=-0.0004538
+ cin=2.249e-13
+ vref=1
+ lambda=0.2584
+ vtail=2.249
+ wtail=0.06496
+ alpha=0.8238
+ gamma=-0.3479
+ cc=1.21e-12
+ rz=3507
+ gm6=0.0005499
+ r2=2.322e+04
+ co=2e-13
+ i7=6.298e-05
+ alow=0.1306
+ ahigh=0.1264
+ kbias=0.0003432
+ vtbias=0.9161
+ itail=1.897e-05
+ irest=1.974e-05
+ white=3.692e-16
+ flicker=1.85e-11
* ss_cold, least icmr_high: tail drops 10 % at 1.3356 V; exponents from ac at 1.036, 1.136, 1.936, 2.036 V
.model hp_ota_ss_cold hp_ota
+ gm1=0.0001655
+ r1=1.746e+06
+ c1=1.5e-13
+ irise=1.67e-05
+ ifall=1.987e-05
+ vos=-0.0002795
+ cin=2.218e-13
+ vref=1
+ lambda=0.2947
+ vtail=2.097
+ wtail=0.05682
+ alpha=0.8197
+ gamma=0.3493
+ cc=1.21e-12
+ rz=3406
+ gm6=0.0006594
+ r2=2.257e+04
+ co=2e-13
+ i7=6.065e-05
+ alow=0.125
+ ahigh=0.1221
+ kbias=0.0004487
+ vtbias=1.094
+ itail=1.735e-05
+ irest=1.921e-05
+ white=2.872e-16
+ flicker=1.812e-11
