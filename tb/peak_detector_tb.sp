lunex peak detector held error, rest level and droop
* ------------------------------------------------------------------------------
* peak_detector_tb.sp  held error, rest level and droop
* ------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/peak_detector.sp

* supply
Vdd     vdd      0        {vdd}

* bias
Xbias   vdd 0 vcm vcmb vout_ref ir i20 vbn vbp bias_ok  bias
Rir     vout_ref ir       1g
Vi20    i20      0        0.35

* shaper stand-in
* Third-order pulses of 0.5 us peaking on a 0.15 V baseline at 75 mV/fC, from
* a 1 kohm source: 0.25, 1, 2 and 4 fC, each 1 us after a peak reset, then
* 1 fC and 2 fC 3 us apart with no reset between. The PWL table below is
* written by tb/peak_pulses.py.
Vsh     vsh_s    0        PWL(
+ 0.000u 0.150000  0.020u 0.150000  0.040u 0.150000  0.060u 0.150000  0.080u 0.150000  0.100u 0.150000
+ 0.120u 0.150000  0.140u 0.150000  0.160u 0.150000  0.180u 0.150000  0.200u 0.150000  0.220u 0.150000
+ 0.240u 0.150000  0.260u 0.150000  0.280u 0.150000  0.300u 0.150000  0.320u 0.150000  0.340u 0.150000
+ 0.360u 0.150000  0.380u 0.150000  0.400u 0.150000  0.420u 0.150000  0.440u 0.150000  0.460u 0.150000
+ 0.480u 0.150000  0.500u 0.150000  0.520u 0.150000  0.540u 0.150000  0.560u 0.150000  0.580u 0.150000
+ 0.600u 0.150000  0.620u 0.150000  0.640u 0.150000  0.660u 0.150000  0.680u 0.150000  0.700u 0.150000
+ 0.720u 0.150000  0.740u 0.150000  0.760u 0.150000  0.780u 0.150000  0.800u 0.150000  0.820u 0.150000
+ 0.840u 0.150000  0.860u 0.150000  0.880u 0.150000  0.900u 0.150000  0.920u 0.150000  0.940u 0.150000
+ 0.960u 0.150000  0.980u 0.150000  1.000u 0.150000  1.020u 0.150000  1.040u 0.150000  1.060u 0.150000
+ 1.080u 0.150000  1.100u 0.150000  1.120u 0.150000  1.140u 0.150000  1.160u 0.150000  1.180u 0.150000
+ 1.200u 0.150000  1.220u 0.150000  1.240u 0.150000  1.260u 0.150000  1.280u 0.150000  1.300u 0.150000
+ 1.320u 0.150000  1.340u 0.150000  1.360u 0.150000  1.380u 0.150000  1.400u 0.150000  1.420u 0.150000
+ 1.440u 0.150000  1.460u 0.150000  1.480u 0.150000  1.500u 0.150000  1.520u 0.150000  1.540u 0.150000
+ 1.560u 0.150000  1.580u 0.150000  1.600u 0.150000  1.620u 0.150000  1.640u 0.150000  1.660u 0.150000
+ 1.680u 0.150000  1.700u 0.150000  1.720u 0.150000  1.740u 0.150000  1.760u 0.150000  1.780u 0.150000
+ 1.800u 0.150000  1.820u 0.150000  1.840u 0.150000  1.860u 0.150000  1.880u 0.150000  1.900u 0.150000
+ 1.920u 0.150000  1.940u 0.150000  1.960u 0.150000  1.980u 0.150000  2.000u 0.150000  2.020u 0.150000
+ 2.040u 0.150000  2.060u 0.150000  2.080u 0.150000  2.100u 0.150000  2.120u 0.150000  2.140u 0.150000
+ 2.160u 0.150000  2.180u 0.150000  2.200u 0.150000  2.220u 0.150000  2.240u 0.150000  2.260u 0.150000
+ 2.280u 0.150000  2.300u 0.150000  2.320u 0.150000  2.340u 0.150000  2.360u 0.150000  2.380u 0.150000
+ 2.400u 0.150000  2.420u 0.150000  2.440u 0.150000  2.460u 0.150000  2.480u 0.150000  2.500u 0.150000
+ 2.520u 0.150000  2.540u 0.150000  2.560u 0.150000  2.580u 0.150000  2.600u 0.150000  2.620u 0.150000
+ 2.640u 0.150000  2.660u 0.150000  2.680u 0.150000  2.700u 0.150000  2.720u 0.150000  2.740u 0.150000
+ 2.760u 0.150000  2.780u 0.150000  2.800u 0.150000  2.820u 0.150000  2.840u 0.150000  2.860u 0.150000
+ 2.880u 0.150000  2.900u 0.150000  2.920u 0.150000  2.940u 0.150000  2.960u 0.150000  2.980u 0.150000
+ 3.000u 0.150000  3.020u 0.150021  3.040u 0.150152  3.060u 0.150454  3.080u 0.150955  3.100u 0.151653
+ 3.120u 0.152534  3.140u 0.153569  3.160u 0.154725  3.180u 0.155967  3.200u 0.157260  3.220u 0.158570
+ 3.240u 0.159868  3.260u 0.161127  3.280u 0.162326  3.300u 0.163446  3.320u 0.164474  3.340u 0.165398
+ 3.360u 0.166211  3.380u 0.166910  3.400u 0.167492  3.420u 0.167960  3.440u 0.168315  3.460u 0.168561
+ 3.480u 0.168704  3.500u 0.168750  3.520u 0.168706  3.540u 0.168580  3.560u 0.168378  3.580u 0.168110
+ 3.600u 0.167781  3.620u 0.167401  3.640u 0.166976  3.660u 0.166512  3.680u 0.166017  3.700u 0.165496
+ 3.720u 0.164956  3.740u 0.164401  3.760u 0.163837  3.780u 0.163267  3.800u 0.162695  3.820u 0.162125
+ 3.840u 0.161560  3.860u 0.161003  3.880u 0.160456  3.900u 0.159920  3.920u 0.159398  3.940u 0.158891
+ 3.960u 0.158399  3.980u 0.157925  4.000u 0.157468  4.020u 0.157029  4.040u 0.156608  4.060u 0.156206
+ 4.080u 0.155821  4.100u 0.155455  4.120u 0.155107  4.140u 0.154777  4.160u 0.154463  4.180u 0.154167
+ 4.200u 0.153887  4.220u 0.153623  4.240u 0.153374  4.260u 0.153139  4.280u 0.152919  4.300u 0.152712
+ 4.320u 0.152518  4.340u 0.152336  4.360u 0.152166  4.380u 0.152007  4.400u 0.151859  4.420u 0.151720
+ 4.440u 0.151591  4.460u 0.151471  4.480u 0.151359  4.500u 0.151255  4.520u 0.151158  4.540u 0.151068
+ 4.560u 0.150985  4.580u 0.150907  4.600u 0.150836  4.620u 0.150769  4.640u 0.150708  4.660u 0.150651
+ 4.680u 0.150599  4.700u 0.150550  4.720u 0.150505  4.740u 0.150464  4.760u 0.150426  4.780u 0.150391
+ 4.800u 0.150358  4.820u 0.150329  4.840u 0.150301  4.860u 0.150276  4.880u 0.150253  4.900u 0.150231
+ 4.920u 0.150212  4.940u 0.150194  4.960u 0.150177  4.980u 0.150162  5.000u 0.150148  5.020u 0.150135
+ 5.040u 0.150124  5.060u 0.150113  5.080u 0.150103  5.100u 0.150094  5.120u 0.150086  5.140u 0.150078
+ 5.160u 0.150071  5.180u 0.150065  5.200u 0.150059  5.220u 0.150054  5.240u 0.150049  5.260u 0.150045
+ 5.280u 0.150041  5.300u 0.150037  5.320u 0.150034  5.340u 0.150031  5.360u 0.150028  5.380u 0.150026
+ 5.400u 0.150023  5.420u 0.150021  5.440u 0.150019  5.460u 0.150017  5.480u 0.150016  5.500u 0.150014
+ 5.520u 0.150013  5.540u 0.150012  5.560u 0.150011  5.580u 0.150010  5.600u 0.150009  5.620u 0.150008
+ 5.640u 0.150007  5.660u 0.150007  5.680u 0.150006  5.700u 0.150005  5.720u 0.150005  5.740u 0.150004
+ 5.760u 0.150004  5.780u 0.150004  5.800u 0.150003  5.820u 0.150003  5.840u 0.150003  5.860u 0.150002
+ 5.880u 0.150002  5.900u 0.150002  5.920u 0.150002  5.940u 0.150002  5.960u 0.150002  5.980u 0.150001
+ 6.000u 0.150001  6.020u 0.150001  6.040u 0.150001  6.060u 0.150001  6.080u 0.150001  6.100u 0.150001
+ 6.120u 0.150001  6.140u 0.150001  6.160u 0.150001  6.180u 0.150001  6.200u 0.150000  6.220u 0.150000
+ 6.240u 0.150000  6.260u 0.150000  6.280u 0.150000  6.300u 0.150000  6.320u 0.150000  6.340u 0.150000
+ 6.360u 0.150000  6.380u 0.150000  6.400u 0.150000  6.420u 0.150000  6.440u 0.150000  6.460u 0.150000
+ 6.480u 0.150000  6.500u 0.150000  6.520u 0.150000  6.540u 0.150000  6.560u 0.150000  6.580u 0.150000
+ 6.600u 0.150000  6.620u 0.150000  6.640u 0.150000  6.660u 0.150000  6.680u 0.150000  6.700u 0.150000
+ 6.720u 0.150000  6.740u 0.150000  6.760u 0.150000  6.780u 0.150000  6.800u 0.150000  6.820u 0.150000
+ 6.840u 0.150000  6.860u 0.150000  6.880u 0.150000  6.900u 0.150000  6.920u 0.150000  6.940u 0.150000
+ 6.960u 0.150000  6.980u 0.150000  7.000u 0.150000  7.020u 0.150000  7.040u 0.150000  7.060u 0.150000
+ 7.080u 0.150000  7.100u 0.150000  7.120u 0.150000  7.140u 0.150000  7.160u 0.150000  7.180u 0.150000
+ 7.200u 0.150000  7.220u 0.150000  7.240u 0.150000  7.260u 0.150000  7.280u 0.150000  7.300u 0.150000
+ 7.320u 0.150000  7.340u 0.150000  7.360u 0.150000  7.380u 0.150000  7.400u 0.150000  7.420u 0.150000
+ 7.440u 0.150000  7.460u 0.150000  7.480u 0.150000  7.500u 0.150000  7.520u 0.150000  7.540u 0.150000
+ 7.560u 0.150000  7.580u 0.150000  7.600u 0.150000  7.620u 0.150000  7.640u 0.150000  7.660u 0.150000
+ 7.680u 0.150000  7.700u 0.150000  7.720u 0.150000  7.740u 0.150000  7.760u 0.150000  7.780u 0.150000
+ 7.800u 0.150000  7.820u 0.150000  7.840u 0.150000  7.860u 0.150000  7.880u 0.150000  7.900u 0.150000
+ 7.920u 0.150000  7.940u 0.150000  7.960u 0.150000  7.980u 0.150000  8.000u 0.150000  8.020u 0.150086
+ 8.040u 0.150607  8.060u 0.151816  8.080u 0.153818  8.100u 0.156614  8.120u 0.160136  8.140u 0.164276
+ 8.160u 0.168900  8.180u 0.173868  8.200u 0.179038  8.220u 0.184279  8.240u 0.189472  8.260u 0.194510
+ 8.280u 0.199305  8.300u 0.203786  8.320u 0.207895  8.340u 0.211590  8.360u 0.214843  8.380u 0.217639
+ 8.400u 0.219969  8.420u 0.221839  8.440u 0.223258  8.460u 0.224243  8.480u 0.224815  8.500u 0.225000
+ 8.520u 0.224825  8.540u 0.224319  8.560u 0.223514  8.580u 0.222439  8.600u 0.221126  8.620u 0.219604
+ 8.640u 0.217902  8.660u 0.216048  8.680u 0.214068  8.700u 0.211986  8.720u 0.209825  8.740u 0.207605
+ 8.760u 0.205347  8.780u 0.203066  8.800u 0.200780  8.820u 0.198501  8.840u 0.196241  8.860u 0.194012
+ 8.880u 0.191822  8.900u 0.189680  8.920u 0.187592  8.940u 0.185563  8.960u 0.183598  8.980u 0.181700
+ 9.000u 0.179872  9.020u 0.178116  9.040u 0.176432  9.060u 0.174822  9.080u 0.173285  9.100u 0.171821
+ 9.120u 0.170428  9.140u 0.169106  9.160u 0.167853  9.180u 0.166668  9.200u 0.165547  9.220u 0.164490
+ 9.240u 0.163494  9.260u 0.162557  9.280u 0.161676  9.300u 0.160848  9.320u 0.160073  9.340u 0.159346
+ 9.360u 0.158666  9.380u 0.158030  9.400u 0.157436  9.420u 0.156882  9.440u 0.156365  9.460u 0.155884
+ 9.480u 0.155436  9.500u 0.155019  9.520u 0.154632  9.540u 0.154273  9.560u 0.153939  9.580u 0.153630
+ 9.600u 0.153343  9.620u 0.153078  9.640u 0.152832  9.660u 0.152605  9.680u 0.152395  9.700u 0.152201
+ 9.720u 0.152022  9.740u 0.151856  9.760u 0.151704  9.780u 0.151563  9.800u 0.151434  9.820u 0.151314
+ 9.840u 0.151205  9.860u 0.151104  9.880u 0.151011  9.900u 0.150925  9.920u 0.150847  9.940u 0.150775
+ 9.960u 0.150709  9.980u 0.150648  10.000u 0.150592  10.020u 0.150541  10.040u 0.150494  10.060u 0.150452
+ 10.080u 0.150412  10.100u 0.150376  10.120u 0.150343  10.140u 0.150313  10.160u 0.150286  10.180u 0.150261
+ 10.200u 0.150237  10.220u 0.150216  10.240u 0.150197  10.260u 0.150180  10.280u 0.150164  10.300u 0.150149
+ 10.320u 0.150136  10.340u 0.150123  10.360u 0.150112  10.380u 0.150102  10.400u 0.150093  10.420u 0.150084
+ 10.440u 0.150077  10.460u 0.150070  10.480u 0.150063  10.500u 0.150058  10.520u 0.150052  10.540u 0.150048
+ 10.560u 0.150043  10.580u 0.150039  10.600u 0.150036  10.620u 0.150032  10.640u 0.150029  10.660u 0.150027
+ 10.680u 0.150024  10.700u 0.150022  10.720u 0.150020  10.740u 0.150018  10.760u 0.150016  10.780u 0.150015
+ 10.800u 0.150013  10.820u 0.150012  10.840u 0.150011  10.860u 0.150010  10.880u 0.150009  10.900u 0.150008
+ 10.920u 0.150007  10.940u 0.150007  10.960u 0.150006  10.980u 0.150005  11.000u 0.150005  11.020u 0.150004
+ 11.040u 0.150004  11.060u 0.150004  11.080u 0.150003  11.100u 0.150003  11.120u 0.150003  11.140u 0.150002
+ 11.160u 0.150002  11.180u 0.150002  11.200u 0.150002  11.220u 0.150002  11.240u 0.150001  11.260u 0.150001
+ 11.280u 0.150001  11.300u 0.150001  11.320u 0.150001  11.340u 0.150001  11.360u 0.150001  11.380u 0.150001
+ 11.400u 0.150001  11.420u 0.150001  11.440u 0.150001  11.460u 0.150000  11.480u 0.150000  11.500u 0.150000
+ 11.520u 0.150000  11.540u 0.150000  11.560u 0.150000  11.580u 0.150000  11.600u 0.150000  11.620u 0.150000
+ 11.640u 0.150000  11.660u 0.150000  11.680u 0.150000  11.700u 0.150000  11.720u 0.150000  11.740u 0.150000
+ 11.760u 0.150000  11.780u 0.150000  11.800u 0.150000  11.820u 0.150000  11.840u 0.150000  11.860u 0.150000
+ 11.880u 0.150000  11.900u 0.150000  11.920u 0.150000  11.940u 0.150000  11.960u 0.150000  11.980u 0.150000
+ 12.000u 0.150000  12.020u 0.150000  12.040u 0.150000  12.060u 0.150000  12.080u 0.150000  12.100u 0.150000
+ 12.120u 0.150000  12.140u 0.150000  12.160u 0.150000  12.180u 0.150000  12.200u 0.150000  12.220u 0.150000
+ 12.240u 0.150000  12.260u 0.150000  12.280u 0.150000  12.300u 0.150000  12.320u 0.150000  12.340u 0.150000
+ 12.360u 0.150000  12.380u 0.150000  12.400u 0.150000  12.420u 0.150000  12.440u 0.150000  12.460u 0.150000
+ 12.480u 0.150000  12.500u 0.150000  12.520u 0.150000  12.540u 0.150000  12.560u 0.150000  12.580u 0.150000
+ 12.600u 0.150000  12.620u 0.150000  12.640u 0.150000  12.660u 0.150000  12.680u 0.150000  12.700u 0.150000
+ 12.720u 0.150000  12.740u 0.150000  12.760u 0.150000  12.780u 0.150000  12.800u 0.150000  12.820u 0.150000
+ 12.840u 0.150000  12.860u 0.150000  12.880u 0.150000  12.900u 0.150000  12.920u 0.150000  12.940u 0.150000
+ 12.960u 0.150000  12.980u 0.150000  13.000u 0.150000  13.020u 0.150171  13.040u 0.151213  13.060u 0.153632
+ 13.080u 0.157636  13.100u 0.163228  13.120u 0.170273  13.140u 0.178552  13.160u 0.187801  13.180u 0.197736
+ 13.200u 0.208077  13.220u 0.218559  13.240u 0.228943  13.260u 0.239020  13.280u 0.248611  13.300u 0.257572
+ 13.320u 0.265790  13.340u 0.273180  13.360u 0.279687  13.380u 0.285277  13.400u 0.289939  13.420u 0.293678
+ 13.440u 0.296516  13.460u 0.298486  13.480u 0.299631  13.500u 0.300000  13.520u 0.299650  13.540u 0.298639
+ 13.560u 0.297028  13.580u 0.294878  13.600u 0.292252  13.620u 0.289208  13.640u 0.285804  13.660u 0.282096
+ 13.680u 0.278136  13.700u 0.273972  13.720u 0.269649  13.740u 0.265211  13.760u 0.260694  13.780u 0.256133
+ 13.800u 0.251560  13.820u 0.247001  13.840u 0.242482  13.860u 0.238024  13.880u 0.233645  13.900u 0.229360
+ 13.920u 0.225184  13.940u 0.221126  13.960u 0.217196  13.980u 0.213400  14.000u 0.209744  14.020u 0.206232
+ 14.040u 0.202865  14.060u 0.199644  14.080u 0.196570  14.100u 0.193641  14.120u 0.190856  14.140u 0.188212
+ 14.160u 0.185707  14.180u 0.183335  14.200u 0.181095  14.220u 0.178981  14.240u 0.176989  14.260u 0.175114
+ 14.280u 0.173351  14.300u 0.171697  14.320u 0.170145  14.340u 0.168692  14.360u 0.167332  14.380u 0.166060
+ 14.400u 0.164872  14.420u 0.163764  14.440u 0.162731  14.460u 0.161768  14.480u 0.160872  14.500u 0.160039
+ 14.520u 0.159265  14.540u 0.158546  14.560u 0.157878  14.580u 0.157260  14.600u 0.156686  14.620u 0.156156
+ 14.640u 0.155664  14.660u 0.155210  14.680u 0.154790  14.700u 0.154402  14.720u 0.154043  14.740u 0.153713
+ 14.760u 0.153408  14.780u 0.153127  14.800u 0.152867  14.820u 0.152629  14.840u 0.152409  14.860u 0.152207
+ 14.880u 0.152022  14.900u 0.151851  14.920u 0.151694  14.940u 0.151550  14.960u 0.151418  14.980u 0.151296
+ 15.000u 0.151185  15.020u 0.151083  15.040u 0.150989  15.060u 0.150903  15.080u 0.150825  15.100u 0.150753
+ 15.120u 0.150687  15.140u 0.150627  15.160u 0.150571  15.180u 0.150521  15.200u 0.150475  15.220u 0.150433
+ 15.240u 0.150394  15.260u 0.150359  15.280u 0.150327  15.300u 0.150298  15.320u 0.150271  15.340u 0.150247
+ 15.360u 0.150224  15.380u 0.150204  15.400u 0.150186  15.420u 0.150169  15.440u 0.150154  15.460u 0.150140
+ 15.480u 0.150127  15.500u 0.150115  15.520u 0.150105  15.540u 0.150095  15.560u 0.150086  15.580u 0.150078
+ 15.600u 0.150071  15.620u 0.150065  15.640u 0.150059  15.660u 0.150053  15.680u 0.150048  15.700u 0.150044
+ 15.720u 0.150040  15.740u 0.150036  15.760u 0.150033  15.780u 0.150030  15.800u 0.150027  15.820u 0.150024
+ 15.840u 0.150022  15.860u 0.150020  15.880u 0.150018  15.900u 0.150016  15.920u 0.150015  15.940u 0.150013
+ 15.960u 0.150012  15.980u 0.150011  16.000u 0.150010  16.020u 0.150009  16.040u 0.150008  16.060u 0.150007
+ 16.080u 0.150007  16.100u 0.150006  16.120u 0.150005  16.140u 0.150005  16.160u 0.150004  16.180u 0.150004
+ 16.200u 0.150004  16.220u 0.150003  16.240u 0.150003  16.260u 0.150003  16.280u 0.150002  16.300u 0.150002
+ 16.320u 0.150002  16.340u 0.150002  16.360u 0.150002  16.380u 0.150001  16.400u 0.150001  16.420u 0.150001
+ 16.440u 0.150001  16.460u 0.150001  16.480u 0.150001  16.500u 0.150001  16.520u 0.150001  16.540u 0.150001
+ 16.560u 0.150001  16.580u 0.150001  16.600u 0.150000  16.620u 0.150000  16.640u 0.150000  16.660u 0.150000
+ 16.680u 0.150000  16.700u 0.150000  16.720u 0.150000  16.740u 0.150000  16.760u 0.150000  16.780u 0.150000
+ 16.800u 0.150000  16.820u 0.150000  16.840u 0.150000  16.860u 0.150000  16.880u 0.150000  16.900u 0.150000
+ 16.920u 0.150000  16.940u 0.150000  16.960u 0.150000  16.980u 0.150000  17.000u 0.150000  17.020u 0.150000
+ 17.040u 0.150000  17.060u 0.150000  17.080u 0.150000  17.100u 0.150000  17.120u 0.150000  17.140u 0.150000
+ 17.160u 0.150000  17.180u 0.150000  17.200u 0.150000  17.220u 0.150000  17.240u 0.150000  17.260u 0.150000
+ 17.280u 0.150000  17.300u 0.150000  17.320u 0.150000  17.340u 0.150000  17.360u 0.150000  17.380u 0.150000
+ 17.400u 0.150000  17.420u 0.150000  17.440u 0.150000  17.460u 0.150000  17.480u 0.150000  17.500u 0.150000
+ 17.520u 0.150000  17.540u 0.150000  17.560u 0.150000  17.580u 0.150000  17.600u 0.150000  17.620u 0.150000
+ 17.640u 0.150000  17.660u 0.150000  17.680u 0.150000  17.700u 0.150000  17.720u 0.150000  17.740u 0.150000
+ 17.760u 0.150000  17.780u 0.150000  17.800u 0.150000  17.820u 0.150000  17.840u 0.150000  17.860u 0.150000
+ 17.880u 0.150000  17.900u 0.150000  17.920u 0.150000  17.940u 0.150000  17.960u 0.150000  17.980u 0.150000
+ 18.000u 0.150000  18.020u 0.150342  18.040u 0.152427  18.060u 0.157264  18.080u 0.165272  18.100u 0.176456
+ 18.120u 0.190546  18.140u 0.207105  18.160u 0.225602  18.180u 0.245472  18.200u 0.266153  18.220u 0.287118
+ 18.240u 0.307886  18.260u 0.328039  18.280u 0.347221  18.300u 0.365144  18.320u 0.381579  18.340u 0.396360
+ 18.360u 0.409374  18.380u 0.420554  18.400u 0.429877  18.420u 0.437356  18.440u 0.443032  18.460u 0.446972
+ 18.480u 0.449261  18.500u 0.450000  18.520u 0.449299  18.540u 0.447277  18.560u 0.444056  18.580u 0.439757
+ 18.600u 0.434504  18.620u 0.428416  18.640u 0.421609  18.660u 0.414192  18.680u 0.406271  18.700u 0.397943
+ 18.720u 0.389299  18.740u 0.380421  18.760u 0.371387  18.780u 0.362266  18.800u 0.353119  18.820u 0.344003
+ 18.840u 0.334964  18.860u 0.326048  18.880u 0.317289  18.900u 0.308720  18.920u 0.300367  18.940u 0.292252
+ 18.960u 0.284392  18.980u 0.276801  19.000u 0.269489  19.020u 0.262464  19.040u 0.255730  19.060u 0.249289
+ 19.080u 0.243140  19.100u 0.237283  19.120u 0.231713  19.140u 0.226425  19.160u 0.221413  19.180u 0.216671
+ 19.200u 0.212190  19.220u 0.207961  19.240u 0.203977  19.260u 0.200227  19.280u 0.196703  19.300u 0.193394
+ 19.320u 0.190291  19.340u 0.187384  19.360u 0.184663  19.380u 0.182120  19.400u 0.179744  19.420u 0.177528
+ 19.440u 0.175461  19.460u 0.173536  19.480u 0.171744  19.500u 0.170078  19.520u 0.168529  19.540u 0.167091
+ 19.560u 0.165757  19.580u 0.164520  19.600u 0.163373  19.620u 0.162311  19.640u 0.161328  19.660u 0.160419
+ 19.680u 0.159579  19.700u 0.158803  19.720u 0.158087  19.740u 0.157425  19.760u 0.156815  19.780u 0.156253
+ 19.800u 0.155735  19.820u 0.155258  19.840u 0.154819  19.860u 0.154415  19.880u 0.154043  19.900u 0.153702
+ 19.920u 0.153388  19.940u 0.153100  19.960u 0.152835  19.980u 0.152592  20.000u 0.152369  20.020u 0.152165
+ 20.040u 0.151978  20.060u 0.151806  20.080u 0.151649  20.100u 0.151505  20.120u 0.151374  20.140u 0.151253
+ 20.160u 0.151143  20.180u 0.151042  20.200u 0.150950  20.220u 0.150866  20.240u 0.150789  20.260u 0.150718
+ 20.280u 0.150654  20.300u 0.150596  20.320u 0.150542  20.340u 0.150493  20.360u 0.150449  20.380u 0.150408
+ 20.400u 0.150371  20.420u 0.150338  20.440u 0.150307  20.460u 0.150279  20.480u 0.150254  20.500u 0.150230
+ 20.520u 0.150209  20.540u 0.150190  20.560u 0.150173  20.580u 0.150157  20.600u 0.150142  20.620u 0.150129
+ 20.640u 0.150117  20.660u 0.150106  20.680u 0.150096  20.700u 0.150087  20.720u 0.150079  20.740u 0.150072
+ 20.760u 0.150065  20.780u 0.150059  20.800u 0.150054  20.820u 0.150048  20.840u 0.150044  20.860u 0.150040
+ 20.880u 0.150036  20.900u 0.150033  20.920u 0.150030  20.940u 0.150027  20.960u 0.150024  20.980u 0.150022
+ 21.000u 0.150020  21.020u 0.150018  21.040u 0.150016  21.060u 0.150015  21.080u 0.150013  21.100u 0.150012
+ 21.120u 0.150011  21.140u 0.150010  21.160u 0.150009  21.180u 0.150008  21.200u 0.150007  21.220u 0.150007
+ 21.240u 0.150006  21.260u 0.150005  21.280u 0.150005  21.300u 0.150004  21.320u 0.150004  21.340u 0.150004
+ 21.360u 0.150003  21.380u 0.150003  21.400u 0.150003  21.420u 0.150002  21.440u 0.150002  21.460u 0.150002
+ 21.480u 0.150002  21.500u 0.150002  21.520u 0.150001  21.540u 0.150001  21.560u 0.150001  21.580u 0.150001
+ 21.600u 0.150001  21.620u 0.150001  21.640u 0.150001  21.660u 0.150001  21.680u 0.150001  21.700u 0.150001
+ 21.720u 0.150001  21.740u 0.150000  21.760u 0.150000  21.780u 0.150000  21.800u 0.150000  21.820u 0.150000
+ 21.840u 0.150000  21.860u 0.150000  21.880u 0.150000  21.900u 0.150000  21.920u 0.150000  21.940u 0.150000
+ 21.960u 0.150000  21.980u 0.150000  22.000u 0.150000  22.020u 0.150000  22.040u 0.150000  22.060u 0.150000
+ 22.080u 0.150000  22.100u 0.150000  22.120u 0.150000  22.140u 0.150000  22.160u 0.150000  22.180u 0.150000
+ 22.200u 0.150000  22.220u 0.150000  22.240u 0.150000  22.260u 0.150000  22.280u 0.150000  22.300u 0.150000
+ 22.320u 0.150000  22.340u 0.150000  22.360u 0.150000  22.380u 0.150000  22.400u 0.150000  22.420u 0.150000
+ 22.440u 0.150000  22.460u 0.150000  22.480u 0.150000  22.500u 0.150000  22.520u 0.150000  22.540u 0.150000
+ 22.560u 0.150000  22.580u 0.150000  22.600u 0.150000  22.620u 0.150000  22.640u 0.150000  22.660u 0.150000
+ 22.680u 0.150000  22.700u 0.150000  22.720u 0.150000  22.740u 0.150000  22.760u 0.150000  22.780u 0.150000
+ 22.800u 0.150000  22.820u 0.150000  22.840u 0.150000  22.860u 0.150000  22.880u 0.150000  22.900u 0.150000
+ 22.920u 0.150000  22.940u 0.150000  22.960u 0.150000  22.980u 0.150000  23.000u 0.150000  23.020u 0.150000
+ 23.040u 0.150000  23.060u 0.150000  23.080u 0.150000  23.100u 0.150000  23.120u 0.150000  23.140u 0.150000
+ 23.160u 0.150000  23.180u 0.150000  23.200u 0.150000  23.220u 0.150000  23.240u 0.150000  23.260u 0.150000
+ 23.280u 0.150000  23.300u 0.150000  23.320u 0.150000  23.340u 0.150000  23.360u 0.150000  23.380u 0.150000
+ 23.400u 0.150000  23.420u 0.150000  23.440u 0.150000  23.460u 0.150000  23.480u 0.150000  23.500u 0.150000
+ 23.520u 0.150000  23.540u 0.150000  23.560u 0.150000  23.580u 0.150000  23.600u 0.150000  23.620u 0.150000
+ 23.640u 0.150000  23.660u 0.150000  23.680u 0.150000  23.700u 0.150000  23.720u 0.150000  23.740u 0.150000
+ 23.760u 0.150000  23.780u 0.150000  23.800u 0.150000  23.820u 0.150000  23.840u 0.150000  23.860u 0.150000
+ 23.880u 0.150000  23.900u 0.150000  23.920u 0.150000  23.940u 0.150000  23.960u 0.150000  23.980u 0.150000
+ 24.000u 0.150000  24.020u 0.150086  24.040u 0.150607  24.060u 0.151816  24.080u 0.153818  24.100u 0.156614
+ 24.120u 0.160136  24.140u 0.164276  24.160u 0.168900  24.180u 0.173868  24.200u 0.179038  24.220u 0.184279
+ 24.240u 0.189472  24.260u 0.194510  24.280u 0.199305  24.300u 0.203786  24.320u 0.207895  24.340u 0.211590
+ 24.360u 0.214843  24.380u 0.217639  24.400u 0.219969  24.420u 0.221839  24.440u 0.223258  24.460u 0.224243
+ 24.480u 0.224815  24.500u 0.225000  24.520u 0.224825  24.540u 0.224319  24.560u 0.223514  24.580u 0.222439
+ 24.600u 0.221126  24.620u 0.219604  24.640u 0.217902  24.660u 0.216048  24.680u 0.214068  24.700u 0.211986
+ 24.720u 0.209825  24.740u 0.207605  24.760u 0.205347  24.780u 0.203066  24.800u 0.200780  24.820u 0.198501
+ 24.840u 0.196241  24.860u 0.194012  24.880u 0.191822  24.900u 0.189680  24.920u 0.187592  24.940u 0.185563
+ 24.960u 0.183598  24.980u 0.181700  25.000u 0.179872  25.020u 0.178116  25.040u 0.176432  25.060u 0.174822
+ 25.080u 0.173285  25.100u 0.171821  25.120u 0.170428  25.140u 0.169106  25.160u 0.167853  25.180u 0.166668
+ 25.200u 0.165547  25.220u 0.164490  25.240u 0.163494  25.260u 0.162557  25.280u 0.161676  25.300u 0.160848
+ 25.320u 0.160073  25.340u 0.159346  25.360u 0.158666  25.380u 0.158030  25.400u 0.157436  25.420u 0.156882
+ 25.440u 0.156365  25.460u 0.155884  25.480u 0.155436  25.500u 0.155019  25.520u 0.154632  25.540u 0.154273
+ 25.560u 0.153939  25.580u 0.153630  25.600u 0.153343  25.620u 0.153078  25.640u 0.152832  25.660u 0.152605
+ 25.680u 0.152395  25.700u 0.152201  25.720u 0.152022  25.740u 0.151856  25.760u 0.151704  25.780u 0.151563
+ 25.800u 0.151434  25.820u 0.151314  25.840u 0.151205  25.860u 0.151104  25.880u 0.151011  25.900u 0.150925
+ 25.920u 0.150847  25.940u 0.150775  25.960u 0.150709  25.980u 0.150648  26.000u 0.150592  26.020u 0.150541
+ 26.040u 0.150494  26.060u 0.150452  26.080u 0.150412  26.100u 0.150376  26.120u 0.150343  26.140u 0.150313
+ 26.160u 0.150286  26.180u 0.150261  26.200u 0.150237  26.220u 0.150216  26.240u 0.150197  26.260u 0.150180
+ 26.280u 0.150164  26.300u 0.150149  26.320u 0.150136  26.340u 0.150123  26.360u 0.150112  26.380u 0.150102
+ 26.400u 0.150093  26.420u 0.150084  26.440u 0.150077  26.460u 0.150070  26.480u 0.150063  26.500u 0.150058
+ 26.520u 0.150052  26.540u 0.150048  26.560u 0.150043  26.580u 0.150039  26.600u 0.150036  26.620u 0.150032
+ 26.640u 0.150029  26.660u 0.150027  26.680u 0.150024  26.700u 0.150022  26.720u 0.150020  26.740u 0.150018
+ 26.760u 0.150016  26.780u 0.150015  26.800u 0.150013  26.820u 0.150012  26.840u 0.150011  26.860u 0.150010
+ 26.880u 0.150009  26.900u 0.150008  26.920u 0.150007  26.940u 0.150007  26.960u 0.150006  26.980u 0.150005
+ 27.000u 0.150005  27.020u 0.150176  27.040u 0.151217  27.060u 0.153636  27.080u 0.157639  27.100u 0.163231
+ 27.120u 0.170276  27.140u 0.178555  27.160u 0.187803  27.180u 0.197738  27.200u 0.208078  27.220u 0.218561
+ 27.240u 0.228945  27.260u 0.239021  27.280u 0.248612  27.300u 0.257573  27.320u 0.265790  27.340u 0.273181
+ 27.360u 0.279688  27.380u 0.285278  27.400u 0.289939  27.420u 0.293679  27.440u 0.296517  27.460u 0.298486
+ 27.480u 0.299631  27.500u 0.300000  27.520u 0.299650  27.540u 0.298639  27.560u 0.297028  27.580u 0.294879
+ 27.600u 0.292252  27.620u 0.289208  27.640u 0.285805  27.660u 0.282096  27.680u 0.278136  27.700u 0.273972
+ 27.720u 0.269649  27.740u 0.265211  27.760u 0.260694  27.780u 0.256133  27.800u 0.251560  27.820u 0.247001
+ 27.840u 0.242482  27.860u 0.238024  27.880u 0.233645  27.900u 0.229360  27.920u 0.225184  27.940u 0.221126
+ 27.960u 0.217196  27.980u 0.213400  28.000u 0.209745  28.020u 0.206232  28.040u 0.202865  28.060u 0.199644
+ 28.080u 0.196570  28.100u 0.193641  28.120u 0.190856  28.140u 0.188212  28.160u 0.185707  28.180u 0.183335
+ 28.200u 0.181095  28.220u 0.178981  28.240u 0.176989  28.260u 0.175114  28.280u 0.173351  28.300u 0.171697
+ 28.320u 0.170145  28.340u 0.168692  28.360u 0.167332  28.380u 0.166060  28.400u 0.164872  28.420u 0.163764
+ 28.440u 0.162731  28.460u 0.161768  28.480u 0.160872  28.500u 0.160039  28.520u 0.159265  28.540u 0.158546
+ 28.560u 0.157878  28.580u 0.157260  28.600u 0.156686  28.620u 0.156156  28.640u 0.155664  28.660u 0.155210
+ 28.680u 0.154790  28.700u 0.154402  28.720u 0.154043  28.740u 0.153713  28.760u 0.153408  28.780u 0.153127
+ 28.800u 0.152867  28.820u 0.152629  28.840u 0.152409  28.860u 0.152207  28.880u 0.152022  28.900u 0.151851
+ 28.920u 0.151694  28.940u 0.151550  28.960u 0.151418  28.980u 0.151296  29.000u 0.151185  29.020u 0.151083
+ 29.040u 0.150989  29.060u 0.150903  29.080u 0.150825  29.100u 0.150753  29.120u 0.150687  29.140u 0.150627
+ 29.160u 0.150571  29.180u 0.150521  29.200u 0.150475  29.220u 0.150433  29.240u 0.150394  29.260u 0.150359
+ 29.280u 0.150327  29.300u 0.150298  29.320u 0.150271  29.340u 0.150247  29.360u 0.150224  29.380u 0.150204
+ 29.400u 0.150186  29.420u 0.150169  29.440u 0.150154  29.460u 0.150140  29.480u 0.150127  29.500u 0.150115
+ 29.520u 0.150105  29.540u 0.150095  29.560u 0.150086  29.580u 0.150078  29.600u 0.150071  29.620u 0.150065
+ 29.640u 0.150059  29.660u 0.150053  29.680u 0.150048  29.700u 0.150044  29.720u 0.150040  29.740u 0.150036
+ 29.760u 0.150033  29.780u 0.150030  29.800u 0.150027  29.820u 0.150024  29.840u 0.150022  29.860u 0.150020
+ 29.880u 0.150018  29.900u 0.150016  29.920u 0.150015  29.940u 0.150013  29.960u 0.150012  29.980u 0.150011
+ 30.000u 0.150010  30.020u 0.150009  30.040u 0.150008  30.060u 0.150007  30.080u 0.150007  30.100u 0.150006
+ 30.120u 0.150005  30.140u 0.150005  30.160u 0.150004  30.180u 0.150004  30.200u 0.150004  30.220u 0.150003
+ 30.240u 0.150003  30.260u 0.150003  30.280u 0.150002  30.300u 0.150002  30.320u 0.150002  30.340u 0.150002
+ 30.360u 0.150002  30.380u 0.150001  30.400u 0.150001  30.420u 0.150001  30.440u 0.150001  30.460u 0.150001
+ 30.480u 0.150001  30.500u 0.150001  30.520u 0.150001  30.540u 0.150001  30.560u 0.150001  30.580u 0.150001
+ 30.600u 0.150000  30.620u 0.150000  30.640u 0.150000  30.660u 0.150000  30.680u 0.150000  30.700u 0.150000
+ 30.720u 0.150000  30.740u 0.150000  30.760u 0.150000  30.780u 0.150000  30.800u 0.150000  30.820u 0.150000
+ 30.840u 0.150000  30.860u 0.150000  30.880u 0.150000  30.900u 0.150000  30.920u 0.150000  30.940u 0.150000
+ 30.960u 0.150000  30.980u 0.150000  31.000u 0.150000 )
Rsh     vsh_s    vsh      1k

* peak reset, 1 us long
Vpr     pr_s     0        PWL(0 0 1.0u 0 1.001u {vdd} 2.0u {vdd} 2.001u 0
+                             6.0u 0 6.001u {vdd} 7.0u {vdd} 7.001u 0
+                             11.0u 0 11.001u {vdd} 12.0u {vdd} 12.001u 0
+                             16.0u 0 16.001u {vdd} 17.0u {vdd} 17.001u 0
+                             22.0u 0 22.001u {vdd} 23.0u {vdd} 23.001u 0)
Rpr     pr_s     peak_reset 200

* device under test and ADC load
Xdut    vdd 0 vsh peak_reset held vbn vbp  peak_detector
Cadc    held     0        5p

.control
tran 5n 31u 0 5n

* baseline, 1 us after each reset and before each pulse
meas tran vb1 find v(vsh)  at=3.0u
meas tran hb1 find v(held) at=3.0u
meas tran vb2 find v(vsh)  at=8.0u
meas tran hb2 find v(held) at=8.0u
meas tran vb3 find v(vsh)  at=13.0u
meas tran hb3 find v(held) at=13.0u
meas tran vb4 find v(vsh)  at=18.0u
meas tran hb4 find v(held) at=18.0u
meas tran vb5 find v(vsh)  at=24.0u
meas tran hb5 find v(held) at=24.0u

* held level 2 us after each peak
meas tran vp1 max v(vsh) from=3u  to=4.5u
meas tran h1  find v(held) at=5.5u
meas tran vp2 max v(vsh) from=8u  to=9.5u
meas tran h2  find v(held) at=10.5u
meas tran vp3 max v(vsh) from=13u to=14.5u
meas tran h3  find v(held) at=15.5u
meas tran vp4 max v(vsh) from=18u to=19.5u
meas tran h4  find v(held) at=20.5u
meas tran vp5 max v(vsh) from=24u to=25.5u
meas tran h5  find v(held) at=26.5u
meas tran vp6 max v(vsh) from=27u to=28.5u
meas tran h6  find v(held) at=29.5u

* droop, 0.5 to 2.5 us after the 4 fC peak
meas tran d0  find v(held) at=19.0u
meas tran d2  find v(held) at=21.0u

* held against the vsh peak, offsets of the loop and the buffer included
let error_025fc_mv = (h1 - vp1) * 1e3
let error_1fc_mv = (h2 - vp2) * 1e3
let error_2fc_mv = (h3 - vp3) * 1e3
let error_4fc_mv = (h4 - vp4) * 1e3
let error_1fc_first_mv = (h5 - vp5) * 1e3
let error_2fc_second_mv = (h6 - vp6) * 1e3
let peak_error_mv = abs(error_025fc_mv)
if abs(error_1fc_mv) > peak_error_mv
  let peak_error_mv = abs(error_1fc_mv)
end
if abs(error_2fc_mv) > peak_error_mv
  let peak_error_mv = abs(error_2fc_mv)
end
if abs(error_4fc_mv) > peak_error_mv
  let peak_error_mv = abs(error_4fc_mv)
end
if abs(error_1fc_first_mv) > peak_error_mv
  let peak_error_mv = abs(error_1fc_first_mv)
end
if abs(error_2fc_second_mv) > peak_error_mv
  let peak_error_mv = abs(error_2fc_second_mv)
end

* rest, the empty reset and every later one
let rest_empty_mv = (hb1 - vb1) * 1e3
let peak_rest_mv = abs(rest_empty_mv)
if abs(hb2 - vb2) * 1e3 > peak_rest_mv
  let peak_rest_mv = abs(hb2 - vb2) * 1e3
end
if abs(hb3 - vb3) * 1e3 > peak_rest_mv
  let peak_rest_mv = abs(hb3 - vb3) * 1e3
end
if abs(hb4 - vb4) * 1e3 > peak_rest_mv
  let peak_rest_mv = abs(hb4 - vb4) * 1e3
end
if abs(hb5 - vb5) * 1e3 > peak_rest_mv
  let peak_rest_mv = abs(hb5 - vb5) * 1e3
end
let peak_droop_mv = abs(d2 - d0) * 1e3

echo "error_025fc_mv = $&error_025fc_mv"
echo "error_1fc_mv = $&error_1fc_mv"
echo "error_2fc_mv = $&error_2fc_mv"
echo "error_4fc_mv = $&error_4fc_mv"
echo "error_1fc_first_mv = $&error_1fc_first_mv"
echo "error_2fc_second_mv = $&error_2fc_second_mv"
echo "rest_empty_mv = $&rest_empty_mv"
echo "peak_error_mv = $&peak_error_mv"
echo "peak_rest_mv = $&peak_rest_mv"
echo "peak_droop_mv = $&peak_droop_mv"
set filetype=ascii
write peak_tb.raw v(vsh) v(held) v(xdut.hold) v(xdut.gate) v(xdut.out) v(peak_reset)
.endc
.end
