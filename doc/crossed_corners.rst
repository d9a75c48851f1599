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
mdac_offset        res_a                                            -2.2939e-10       1.0764e-10        -1.2747e-10       2.1219e-10        -1.9674e-10      5.6857e-11        1.4472e-10
mdac_offset        res_b                                            -1.7501e-10       8.3499e-12        -1.5543e-10       6.862e-11         -1.2878e-10      4.7462e-12        3.1159e-11
mdac_offset        offset_a_mv                                      -1.1469e-07       5.3821e-08        -6.3737e-08       1.061e-07         -9.8371e-08      2.8428e-08        7.2361e-08
mdac_offset        offset_b_mv                                      -8.7504e-08       4.175e-09         -7.7716e-08       3.431e-08         -6.439e-08       2.3731e-09        1.558e-08
mdac_offset        offset_mv          at least -16.1, at most 16.1  -1.1469e-07       5.3821e-08        -7.7716e-08       1.061e-07         -9.8371e-08      2.8428e-08        7.2361e-08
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
comp_noise         balance_mv                                       1.4027e-09        1.5557e-08        3.1015e-08        -1.9327e-08       -1.9327e-08      3.7988e-08        3.7988e-08
comp_noise         tint                                             4.2484e-08        5.1375e-08        6.2197e-08        6.9525e-08        6.9525e-08       3.5065e-08        3.5065e-08
comp_noise         tint_ns                                          42.484            51.375            62.197            69.525            69.525           35.065            35.065
comp_noise         vn_mv              at most 0.6                   0.17454           0.13374           0.13113           0.13613           0.13613          0.17557           0.17557
sarcomp_offset     out_lo                                           1.1009e-07        5.7157e-08        5.4701e-06        7.9975e-09        2.382e-06        7.7685e-09        3.0796e-07
sarcomp_offset     out_hi                                           1.08              1.32              1.08              1.08              1.08             1.08              1.08
sarcomp_offset     out                                              1.1009e-07..1.08  5.7157e-08..1.32  5.4701e-06..1.08  7.9975e-09..1.08  2.382e-06..1.08  7.7685e-09..1.08  3.0796e-07..1.08
sarcomp_offset     trip_mv                                          0.019531          0.33203           -0.52734          -0.25391          0.29297          0.019531          -0.44922
sarcomp_offset     offset_mv          at least -16.1, at most 16.1  0.010851          0.18446           -0.29297          -0.14106          0.16276          0.010851          -0.24957
sardac_bbm         overlap0                                         0.05388           0.17279           0.10585           0.057032          0.085107         0.072796          0.10911
sardac_bbm         overlapn0                                        0.021403          0.025825          0.022796          0.020627          0.023824         0.02088           0.020664
sardac_bbm         overlap1                                         0.094183          0.19258           0.13428           0.07858           0.098167         0.070252          0.12234
sardac_bbm         overlapn1                                        0.0099967         0.014847          0.011858          0.010553          0.012468         0.0099092         0.010011
sardac_bbm         overlap2                                         0.09418           0.19259           0.13429           0.078582          0.098152         0.070257          0.12233
sardac_bbm         overlapn2                                        0.010001          0.014847          0.011858          0.010559          0.012471         0.0099135         0.010013
sardac_bbm         overlap3                                         0.094175          0.1926            0.1343            0.078585          0.098132         0.070263          0.12232
sardac_bbm         overlapn3                                        0.010006          0.014848          0.011859          0.010566          0.012477         0.0099196         0.010015
sardac_bbm         overlap4                                         0.094169          0.19262           0.13431           0.078588          0.098109         0.070271          0.12231
sardac_bbm         overlapn4                                        0.010012          0.014848          0.011859          0.010575          0.012483         0.0099264         0.010017
sardac_bbm         overlap5                                         0.094164          0.19264           0.13432           0.078592          0.098088         0.070278          0.12229
sardac_bbm         overlapn5                                        0.010018          0.014848          0.01186           0.010582          0.012488         0.0099327         0.010019
sardac_bbm         overlap6                                         0.094159          0.19265           0.13433           0.078594          0.098072         0.070283          0.12228
sardac_bbm         overlapn6                                        0.010022          0.014848          0.01186           0.010587          0.012492         0.0099372         0.010021
sardac_bbm         overlap7                                         0.082707          0.17955           0.13839           0.066681          0.09053          0.087847          0.12486
sardac_bbm         overlapn7                                        0.010922          0.014957          0.012101          0.012151          0.012441         0.0096649         0.0093106
sardac_bbm         overlap8                                         0.071117          0.18463           0.097988          0.074739          0.071514         0.074691          0.10505
sardac_bbm         overlapn8                                        0.0092554         0.014874          0.013086          0.012398          0.012914         0.0087857         0.010713
sardac_bbm         overlap_v          at most 0.3                   0.094183          0.19265           0.13839           0.078594          0.098167         0.087847          0.12486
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
