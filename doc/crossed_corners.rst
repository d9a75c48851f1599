Crossed corners
===============

Beside the three locked corners, the short benches of every block run once at the
crossings of process, supply and temperature that the ranges allow. The corners,
the benches and the rows of the project's own are defined in crossed/crossed.toml,
which includes the locked limits, so that each locked row is judged at every
crossing. The mismatch benches run without samples here.

The figures below were printed by ``make crossed`` on 2026-12-20, which runs
``signoff sim crossed/crossed.toml BENCH --corner CORNER --schematic --samples 0``
for each bench and corner. Every figure is from the schematic. A figure that misses
its row is marked missed, and a run that gave no figure is marked failed and listed
below the table with its error.

Corners
-------

Resistors and capacitors are taken to the opposite extreme of the transistors. Under
the mixed sf and fs processes, which have no opposite, they stay typical.

============  =======  ===============  ==========  =====================
corner        process  temperature (C)  supply (V)  resistors, capacitors
============  =======  ===============  ==========  =====================
ss_hot_low    ss       85               1.08        bcs
ff_cold_high  ff       -40              1.32        wcs
ff_hot_low    ff       85               1.08        wcs
sf_cold       sf       -40              1.08        typical
sf_hot        sf       85               1.08        typical
fs_cold       fs       -40              1.08        typical
fs_hot        fs       85               1.08        typical
============  =======  ===============  ==========  =====================

Figures
-------

startup_ramp_1ms starts the bias from a 1 ms supply ramp in place of the bench's
1 us. comp_noise runs at 85 C at every corner, as its locked row does, so the
sf and fs columns repeat at both temperatures.

=================  =================  ============================  ================  ================  ================  ================  ===============  ================  ================
bench              figure             limit                         ss_hot_low        ff_cold_high      ff_hot_low        sf_cold           sf_hot           fs_cold           fs_hot
=================  =================  ============================  ================  ================  ================  ================  ===============  ================  ================
settling           rsample1                                         0.49978           0.49954           0.49961           0.49991           0.49966          0.49988           0.49973
settling           rfinal1                                          0.49978           0.49954           0.49961           0.49992           0.49966          0.49989           0.49973
settling           cmsample1                                        0.5843            0.61578           0.57085           0.63374           0.59112          0.61555           0.57013
settling           tcross1                                          8.0157e-06        8.0713e-06        8.088e-06         8.0355e-06        8.0488e-06       8.03e-06          8.0445e-06
settling           rpeak1                                           0.63012           0.5953            0.57343           0.59635           0.59214          0.58515           0.60977
settling           rsample2                                         -0.49976          -0.49945          -0.4995           -0.49978          -0.49963         -0.49973          -0.49967
settling           rfinal2                                          -0.49976          -0.49944          -0.4995           -0.49979          -0.49964         -0.49974          -0.49968
settling           cmsample2                                        0.5842            0.61488           0.56854           0.63328           0.59053          0.6159            0.56932
settling           tcross2                                          1.4398e-05        1.4585e-05        1.4489e-05        1.4504e-05        1.4436e-05       1.4532e-05        1.4443e-05
settling           rpeak2                                           -0.63235          -0.63053          -0.57624          -0.63195          -0.59426         -0.64706          -0.61463
settling           rsample3                                         0.49976           0.49945           0.4995            0.49978           0.49963          0.49973           0.49967
settling           rfinal3                                          0.49976           0.49944           0.49949           0.49979           0.49964          0.49974           0.49968
settling           cmsample3                                        0.58414           0.61424           0.56701           0.63295           0.59013          0.61611           0.56877
settling           tcross3                                          2.0773e-05        2.0959e-05        2.0864e-05        2.0879e-05        2.0811e-05       2.0907e-05        2.0818e-05
settling           rpeak3                                           0.6327            0.63062           0.5762            0.6319            0.59436          0.64729           0.61501
settling           rsample4                                         -0.49976          -0.49945          -0.4995           -0.49978          -0.49963         -0.49973          -0.49967
settling           rfinal4                                          -0.49976          -0.49944          -0.49949          -0.49979          -0.49964         -0.49974          -0.49968
settling           cmsample4                                        0.58409           0.61382           0.56601           0.63273           0.58986          0.61624           0.56841
settling           tcross4                                          2.7148e-05        2.7334e-05        2.7239e-05        2.7253e-05        2.7186e-05       2.7282e-05        2.7193e-05
settling           rpeak4                                           -0.63249          -0.63048          -0.5758           -0.63181          -0.59426         -0.64701          -0.6149
settling           error_mv           at most 0.25                  0.0011            0.0032            0.006             0.0063            0.0053           0.0043            0.0086
settling           overshoot_mv                                     132.94            131.17            76.74             132.16            94.719           147.55            115.34
settling           output_cm_low_v                                  0.58409           0.61382           0.56601           0.63273           0.58986          0.61555           0.56841
settling           output_cm_high_v                                 0.5843            0.61578           0.57085           0.63374           0.59112          0.61624           0.57013
mdac_offset        res_a                                            -1.1474e-10       8.1506e-11        8.9348e-12        -1.3797e-10       1.0988e-10       4.8279e-11        3.489e-11
mdac_offset        res_b                                            8.3434e-11        -1.6867e-10       7.3766e-12        2.838e-10         -9.8832e-11      5.9235e-11        9.7085e-11
mdac_offset        offset_a_mv                                      -5.737e-08        4.0753e-08        4.4674e-09        -6.8986e-08       5.494e-08        2.4139e-08        1.7445e-08
mdac_offset        offset_b_mv                                      4.1717e-08        -8.4336e-08       3.6883e-09        1.419e-07         -4.9416e-08      2.9618e-08        4.8542e-08
mdac_offset        offset_mv          at least -16.1, at most 16.1  -5.737e-08        -8.4336e-08       4.4674e-09        1.419e-07         5.494e-08        2.9618e-08        4.8542e-08
subadc_thresholds  out_lo                                           1.1009e-07        5.7157e-08        5.4701e-06        7.9975e-09        2.382e-06        7.7685e-09        3.0796e-07
subadc_thresholds  out_hi                                           1.08              1.32              1.08              1.08              1.08             1.08              1.08
subadc_thresholds  out                                              1.1009e-07..1.08  5.7157e-08..1.32  5.4701e-06..1.08  7.9975e-09..1.08  2.382e-06..1.08  7.7685e-09..1.08  3.0796e-07..1.08
subadc_thresholds  threshold_high_mv                                117.77            120.51            120.51            119.73            124.02           124.41            118.17
subadc_thresholds  threshold_low_mv                                 -128.32           -129.49           -129.49           -128.32           -123.24          -124.41           -129.88
subadc_thresholds  error_high_mv      at least -60, at most 60      -7.226            -4.492            -4.492            -5.274            -0.977           -0.586            -6.835
subadc_thresholds  error_low_mv       at least -60, at most 60      -3.321            -4.493            -4.493            -3.321            1.758            0.586             -4.883
stb                ugf_dm_hz                                        4.7414e+06        3.6822e+06        3.1556e+06        4.4025e+06        3.9233e+06       4.1723e+06        3.7787e+06
stb                ph_dm                                            -111.66           -109.25           -109.8            -109.5            -110.45          -110.28           -111.09
stb                pm_dm_deg          at least 60                   68.343            70.745            70.2              70.498            69.546           69.719            68.914
stb                ugf_cm_hz                                        1.6033e+06        1.2249e+06        7.9395e+05        1.3027e+06        1.3053e+06       1.3991e+06        1.0874e+06
stb                ph_cm                                            -98.126           -96.79            -96.222           -96.544           -97.491          -97.489           -97.166
stb                pm_cm_deg          at least 45                   81.874            83.21             83.778            83.456            82.509           82.511            82.834
caps               c1p_ff                                           225.33            274.37            274.49            249.8             249.91           249.8             249.91
caps               c2p_ff                                           225.33            274.37            274.49            249.8             249.91           249.8             249.91
caps               c1n_ff                                           225.33            274.37            274.49            249.8             249.91           249.8             249.91
caps               c2n_ff                                           225.33            274.37            274.49            249.8             249.91           249.8             249.91
caps               delta_p_pct                                      0                 0                 0                 0                 0                0                 0
caps               delta_n_pct                                      0                 0                 0                 0                 0                0                 0
caps               delta_pct          at least -0.1, at most 0.1    0                 0                 0                 0                 0                0                 0
ota_gain           gain_db            at least 66                   78.706            86.83             75.385            84.779            76.673           85.51             79.08
ota_gain           gain_pos_db                                      76.911            86.255            73.747            83.369            74.95            84.121            77.393
ota_gain           gain_neg_db                                      76.911            86.255            73.747            83.369            74.95            84.121            77.393
ota_gain           gain_swing_db                                    76.911            86.255            73.747            83.369            74.95            84.121            77.393
ota_gain           transfer_vod0                                    -0.49994          -0.49998          -0.49991          -0.49997          -0.49992         -0.49997          -0.49994
ota_gain           transfer_vid_uv0                                 -61.716           -23.385           -90.079           -30.364           -77.825          -27.882           -58.879
ota_gain           transfer_vod1                                    -0.39995          -0.39998          -0.39993          -0.39998          -0.39994         -0.39998          -0.39995
ota_gain           transfer_vid_uv1                                 -48.116           -18.525           -70.443           -23.802           -60.777          -21.864           -45.998
ota_gain           transfer_vod2                                    -0.29996          -0.29999          -0.29995          -0.29998          -0.29996         -0.29998          -0.29997
ota_gain           transfer_vid_uv2                                 -35.484           -13.791           -52.017           -17.598           -44.859          -16.168           -33.961
ota_gain           transfer_vod3                                    -0.19998          -0.19999          -0.19997          -0.19999          -0.19997         -0.19999          -0.19998
ota_gain           transfer_vid_uv3                                 -23.399           -9.1467           -34.298           -11.621           -29.586          -10.678           -22.41
ota_gain           transfer_vod4                                    -0.099988         -0.099995         -0.099983         -0.099994         -0.099985        -0.099995         -0.099989
ota_gain           transfer_vid_uv4                                 -11.628           -4.5594           -17.042           -5.7795           -14.697          -5.3109           -11.139
ota_gain           transfer_vod5                                    -6.7395e-12       -8.3156e-12       -1.9369e-10       -1.485e-12        -9.4191e-11      7.2705e-11        -9.7341e-11
ota_gain           transfer_vid_uv5                                 7.1614e-06        8.3156e-06        0.000194          1.485e-06         9.4327e-05       -7.2704e-05       9.7197e-05
ota_gain           transfer_vod6                                    0.099988          0.099995          0.099983          0.099994          0.099985         0.099995          0.099989
ota_gain           transfer_vid_uv6                                 11.628            4.5594            17.042            5.7795            14.697           5.3109            11.139
ota_gain           transfer_vod7                                    0.19998           0.19999           0.19997           0.19999           0.19997          0.19999           0.19998
ota_gain           transfer_vid_uv7                                 23.399            9.1466            34.298            11.621            29.586           10.678            22.41
ota_gain           transfer_vod8                                    0.29996           0.29999           0.29995           0.29998           0.29996          0.29998           0.29997
ota_gain           transfer_vid_uv8                                 35.483            13.791            52.017            17.598            44.859           16.168            33.961
ota_gain           transfer_vod9                                    0.39995           0.39998           0.39993           0.39998           0.39994          0.39998           0.39995
ota_gain           transfer_vid_uv9                                 48.116            18.525            70.443            23.802            60.777           21.863            45.998
ota_gain           transfer_vod10                                   0.49994           0.49998           0.49991           0.49997           0.49992          0.49997           0.49994
ota_gain           transfer_vid_uv10                                61.716            23.385            90.079            30.364            77.825           27.882            58.879
comp_noise         balance_mv                                       -9.0221e-07       3.5723e-09        -3.7077e-08       -3.5632e-09       -3.5632e-09      -2.3349e-08       -2.3349e-08
comp_noise         tint                                             3.7672e-08        3.4846e-08        4.2242e-08        4.8573e-08        4.8573e-08       3.0421e-08        3.0421e-08
comp_noise         tint_ns                                          37.672            34.846            42.242            48.573            48.573           30.421            30.421
comp_noise         vn_mv              at most 0.6                   0.24707           0.15623           0.15815           0.16742           0.16742          0.23251           0.23251
sarcomp_offset     out_lo                                           1.1009e-07        5.7157e-08        5.4701e-06        7.9975e-09        2.382e-06        7.7685e-09        3.0796e-07
sarcomp_offset     out_hi                                           1.08              1.32              1.08              1.08              1.08             1.08              1.08
sarcomp_offset     out                                              1.1009e-07..1.08  5.7157e-08..1.32  5.4701e-06..1.08  7.9975e-09..1.08  2.382e-06..1.08  7.7685e-09..1.08  3.0796e-07..1.08
sarcomp_offset     trip_mv                                          0.95703           0.80078           -1.0352           -0.64453          0.33203          0.68359           0.019531
sarcomp_offset     offset_mv          at least -16.1, at most 16.1  0.53168           0.44488           -0.57509          -0.35807          0.18446          0.37977           0.010851
sardac_bbm         overlap0                                         0.038048          0.14659           0.096073          0.057032          0.097564         0.081917          0.10894
sardac_bbm         overlapn0                                        0.021236          0.025823          0.023057          0.020627          0.023824         0.020887          0.020664
sardac_bbm         overlap1                                         0.078127          0.20128           0.12863           0.078581          0.10485          0.072086          0.12217
sardac_bbm         overlapn1                                        0.0098914         0.015013          0.01187           0.010554          0.012468         0.0099059         0.010011
sardac_bbm         overlap2                                         0.078123          0.20126           0.12864           0.078583          0.10484          0.072091          0.12217
sardac_bbm         overlapn2                                        0.0098952         0.015015          0.011871          0.010559          0.012472         0.0099102         0.010012
sardac_bbm         overlap3                                         0.078119          0.20123           0.12865           0.078586          0.10482          0.072097          0.12215
sardac_bbm         overlapn3                                        0.0099007         0.015019          0.011872          0.010567          0.012477         0.0099164         0.010015
sardac_bbm         overlap4                                         0.078113          0.2012            0.12866           0.07859           0.10479          0.072104          0.12214
sardac_bbm         overlapn4                                        0.009907          0.015022          0.011873          0.010575          0.012483         0.0099233         0.010017
sardac_bbm         overlap5                                         0.078107          0.20117           0.12867           0.078593          0.10477          0.072111          0.12212
sardac_bbm         overlapn5                                        0.0099128         0.015025          0.011873          0.010582          0.012488         0.0099296         0.010019
sardac_bbm         overlap6                                         0.078103          0.20116           0.12867           0.078596          0.10476          0.072116          0.12211
sardac_bbm         overlapn6                                        0.0099172         0.015028          0.011874          0.010588          0.012492         0.0099342         0.010021
sardac_bbm         overlap7                                         0.082881          0.1893            0.14139           0.066683          0.091545         0.064971          0.12493
sardac_bbm         overlapn7                                        0.011856          0.014918          0.012094          0.012151          0.012441         0.0095993         0.0093089
sardac_bbm         overlap8                                         0.069744          0.18464           0.11494           0.074692          0.076678         0.075706          0.10492
sardac_bbm         overlapn8                                        0.0094889         0.014693          0.013057          0.012398          0.012916         0.0087477         0.010713
sardac_bbm         overlap_v          at most 0.3                   0.082881          0.20128           0.14139           0.078596          0.10485          0.081917          0.12493
startup            vfinal                                           0.12071           0.075493          0.11685           0.072596          0.11951          0.071635          0.1176
startup            tcross                                           2.0677e-06        7.9775e-07        2.3582e-06        9.6656e-07        1.6835e-06       1.0005e-06        2.5145e-06
startup            t_start_us         at most 10                    1.0677            0                 1.3581            0                 0.68351          0                 1.5145
startup            st_final_v                                       0.00079199        0.003522          0.0012086         0.0023344         0.0011323        0.001696          0.00086918
startup_ramp_1ms   vfinal                                           0.12071           0.075493          0.11685           0.072596          0.11951          0.071635          0.1176
startup_ramp_1ms   tcross                                           0.0007606         0.00068698        0.00067659        0.00073212        0.00070623       0.00073577        0.00072537
startup_ramp_1ms   t_start_us         at most 10                    0                 0                 0                 0                 0                0                 0
startup_ramp_1ms   st_final_v                                       0.00079199        0.003522          0.0012086         0.0023344         0.0011324        0.001696          0.00086918
=================  =================  ============================  ================  ================  ================  ================  ===============  ================  ================

The bias from a 1 ms ramp was also run at the locked corners.

================  ==========  ==========  ==========  ==========  ==========
bench             figure      limit       typical     slow_cold   fast_hot
================  ==========  ==========  ==========  ==========  ==========
startup_ramp_1ms  vfinal                  0.098284    0.069075    0.1302
startup_ramp_1ms  tcross                  0.00071218  0.00075607  0.00066984
startup_ramp_1ms  t_start_us  at most 10  0           0           0
startup_ramp_1ms  st_final_v              0.0016576   0.0021683   0.0015157
================  ==========  ==========  ==========  ==========  ==========

Failed runs
-----------

None.
