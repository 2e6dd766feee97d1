lunex peak detector held level against the vsh peak
* ------------------------------------------------------------------------------
* peak_detector_tb.sp  held error from 0.25 to 4 fC and after a reset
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
* Third-order pulses of 0.5 us peaking on a 0.15 V baseline, equal to 0.25, 1,
* 4, 1 and 2 fC at 75 mV/fC, from a 1 kohm source.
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
+ 3.000u 0.150000  3.020u 0.150000  3.040u 0.150000  3.060u 0.150000  3.080u 0.150000  3.100u 0.150000
+ 3.120u 0.150000  3.140u 0.150000  3.160u 0.150000  3.180u 0.150000  3.200u 0.150000  3.220u 0.150000
+ 3.240u 0.150000  3.260u 0.150000  3.280u 0.150000  3.300u 0.150000  3.320u 0.150000  3.340u 0.150000
+ 3.360u 0.150000  3.380u 0.150000  3.400u 0.150000  3.420u 0.150000  3.440u 0.150000  3.460u 0.150000
+ 3.480u 0.150000  3.500u 0.150000  3.520u 0.150000  3.540u 0.150000  3.560u 0.150000  3.580u 0.150000
+ 3.600u 0.150000  3.620u 0.150000  3.640u 0.150000  3.660u 0.150000  3.680u 0.150000  3.700u 0.150000
+ 3.720u 0.150000  3.740u 0.150000  3.760u 0.150000  3.780u 0.150000  3.800u 0.150000  3.820u 0.150000
+ 3.840u 0.150000  3.860u 0.150000  3.880u 0.150000  3.900u 0.150000  3.920u 0.150000  3.940u 0.150000
+ 3.960u 0.150000  3.980u 0.150000  4.000u 0.150000  4.020u 0.150021  4.040u 0.150152  4.060u 0.150454
+ 4.080u 0.150955  4.100u 0.151653  4.120u 0.152534  4.140u 0.153569  4.160u 0.154725  4.180u 0.155967
+ 4.200u 0.157260  4.220u 0.158570  4.240u 0.159868  4.260u 0.161127  4.280u 0.162326  4.300u 0.163446
+ 4.320u 0.164474  4.340u 0.165398  4.360u 0.166211  4.380u 0.166910  4.400u 0.167492  4.420u 0.167960
+ 4.440u 0.168315  4.460u 0.168561  4.480u 0.168704  4.500u 0.168750  4.520u 0.168706  4.540u 0.168580
+ 4.560u 0.168378  4.580u 0.168110  4.600u 0.167781  4.620u 0.167401  4.640u 0.166976  4.660u 0.166512
+ 4.680u 0.166017  4.700u 0.165496  4.720u 0.164956  4.740u 0.164401  4.760u 0.163837  4.780u 0.163267
+ 4.800u 0.162695  4.820u 0.162125  4.840u 0.161560  4.860u 0.161003  4.880u 0.160456  4.900u 0.159920
+ 4.920u 0.159398  4.940u 0.158891  4.960u 0.158399  4.980u 0.157925  5.000u 0.157468  5.020u 0.157029
+ 5.040u 0.156608  5.060u 0.156206  5.080u 0.155821  5.100u 0.155455  5.120u 0.155107  5.140u 0.154777
+ 5.160u 0.154463  5.180u 0.154167  5.200u 0.153887  5.220u 0.153623  5.240u 0.153374  5.260u 0.153139
+ 5.280u 0.152919  5.300u 0.152712  5.320u 0.152518  5.340u 0.152336  5.360u 0.152166  5.380u 0.152007
+ 5.400u 0.151859  5.420u 0.151720  5.440u 0.151591  5.460u 0.151471  5.480u 0.151359  5.500u 0.151255
+ 5.520u 0.151158  5.540u 0.151068  5.560u 0.150985  5.580u 0.150907  5.600u 0.150836  5.620u 0.150769
+ 5.640u 0.150708  5.660u 0.150651  5.680u 0.150599  5.700u 0.150550  5.720u 0.150505  5.740u 0.150464
+ 5.760u 0.150426  5.780u 0.150391  5.800u 0.150358  5.820u 0.150329  5.840u 0.150301  5.860u 0.150276
+ 5.880u 0.150253  5.900u 0.150231  5.920u 0.150212  5.940u 0.150194  5.960u 0.150177  5.980u 0.150162
+ 6.000u 0.150148  6.020u 0.150135  6.040u 0.150124  6.060u 0.150113  6.080u 0.150103  6.100u 0.150094
+ 6.120u 0.150086  6.140u 0.150078  6.160u 0.150071  6.180u 0.150065  6.200u 0.150059  6.220u 0.150054
+ 6.240u 0.150049  6.260u 0.150045  6.280u 0.150041  6.300u 0.150037  6.320u 0.150034  6.340u 0.150031
+ 6.360u 0.150028  6.380u 0.150026  6.400u 0.150023  6.420u 0.150021  6.440u 0.150019  6.460u 0.150017
+ 6.480u 0.150016  6.500u 0.150014  6.520u 0.150013  6.540u 0.150012  6.560u 0.150011  6.580u 0.150010
+ 6.600u 0.150009  6.620u 0.150008  6.640u 0.150007  6.660u 0.150007  6.680u 0.150006  6.700u 0.150005
+ 6.720u 0.150005  6.740u 0.150004  6.760u 0.150004  6.780u 0.150004  6.800u 0.150003  6.820u 0.150003
+ 6.840u 0.150003  6.860u 0.150002  6.880u 0.150002  6.900u 0.150002  6.920u 0.150002  6.940u 0.150002
+ 6.960u 0.150002  6.980u 0.150001  7.000u 0.150001  7.020u 0.150001  7.040u 0.150001  7.060u 0.150001
+ 7.080u 0.150001  7.100u 0.150001  7.120u 0.150001  7.140u 0.150001  7.160u 0.150001  7.180u 0.150001
+ 7.200u 0.150000  7.220u 0.150000  7.240u 0.150000  7.260u 0.150000  7.280u 0.150000  7.300u 0.150000
+ 7.320u 0.150000  7.340u 0.150000  7.360u 0.150000  7.380u 0.150000  7.400u 0.150000  7.420u 0.150000
+ 7.440u 0.150000  7.460u 0.150000  7.480u 0.150000  7.500u 0.150000  7.520u 0.150000  7.540u 0.150000
+ 7.560u 0.150000  7.580u 0.150000  7.600u 0.150000  7.620u 0.150000  7.640u 0.150000  7.660u 0.150000
+ 7.680u 0.150000  7.700u 0.150000  7.720u 0.150000  7.740u 0.150000  7.760u 0.150000  7.780u 0.150000
+ 7.800u 0.150000  7.820u 0.150000  7.840u 0.150000  7.860u 0.150000  7.880u 0.150000  7.900u 0.150000
+ 7.920u 0.150000  7.940u 0.150000  7.960u 0.150000  7.980u 0.150000  8.000u 0.150000  8.020u 0.150000
+ 8.040u 0.150000  8.060u 0.150000  8.080u 0.150000  8.100u 0.150000  8.120u 0.150000  8.140u 0.150000
+ 8.160u 0.150000  8.180u 0.150000  8.200u 0.150000  8.220u 0.150000  8.240u 0.150000  8.260u 0.150000
+ 8.280u 0.150000  8.300u 0.150000  8.320u 0.150000  8.340u 0.150000  8.360u 0.150000  8.380u 0.150000
+ 8.400u 0.150000  8.420u 0.150000  8.440u 0.150000  8.460u 0.150000  8.480u 0.150000  8.500u 0.150000
+ 8.520u 0.150000  8.540u 0.150000  8.560u 0.150000  8.580u 0.150000  8.600u 0.150000  8.620u 0.150000
+ 8.640u 0.150000  8.660u 0.150000  8.680u 0.150000  8.700u 0.150000  8.720u 0.150000  8.740u 0.150000
+ 8.760u 0.150000  8.780u 0.150000  8.800u 0.150000  8.820u 0.150000  8.840u 0.150000  8.860u 0.150000
+ 8.880u 0.150000  8.900u 0.150000  8.920u 0.150000  8.940u 0.150000  8.960u 0.150000  8.980u 0.150000
+ 9.000u 0.150000  9.020u 0.150086  9.040u 0.150607  9.060u 0.151816  9.080u 0.153818  9.100u 0.156614
+ 9.120u 0.160136  9.140u 0.164276  9.160u 0.168900  9.180u 0.173868  9.200u 0.179038  9.220u 0.184279
+ 9.240u 0.189472  9.260u 0.194510  9.280u 0.199305  9.300u 0.203786  9.320u 0.207895  9.340u 0.211590
+ 9.360u 0.214843  9.380u 0.217639  9.400u 0.219969  9.420u 0.221839  9.440u 0.223258  9.460u 0.224243
+ 9.480u 0.224815  9.500u 0.225000  9.520u 0.224825  9.540u 0.224319  9.560u 0.223514  9.580u 0.222439
+ 9.600u 0.221126  9.620u 0.219604  9.640u 0.217902  9.660u 0.216048  9.680u 0.214068  9.700u 0.211986
+ 9.720u 0.209825  9.740u 0.207605  9.760u 0.205347  9.780u 0.203066  9.800u 0.200780  9.820u 0.198501
+ 9.840u 0.196241  9.860u 0.194012  9.880u 0.191822  9.900u 0.189680  9.920u 0.187592  9.940u 0.185563
+ 9.960u 0.183598  9.980u 0.181700  10.000u 0.179872  10.020u 0.178116  10.040u 0.176432  10.060u 0.174822
+ 10.080u 0.173285  10.100u 0.171821  10.120u 0.170428  10.140u 0.169106  10.160u 0.167853  10.180u 0.166668
+ 10.200u 0.165547  10.220u 0.164490  10.240u 0.163494  10.260u 0.162557  10.280u 0.161676  10.300u 0.160848
+ 10.320u 0.160073  10.340u 0.159346  10.360u 0.158666  10.380u 0.158030  10.400u 0.157436  10.420u 0.156882
+ 10.440u 0.156365  10.460u 0.155884  10.480u 0.155436  10.500u 0.155019  10.520u 0.154632  10.540u 0.154273
+ 10.560u 0.153939  10.580u 0.153630  10.600u 0.153343  10.620u 0.153078  10.640u 0.152832  10.660u 0.152605
+ 10.680u 0.152395  10.700u 0.152201  10.720u 0.152022  10.740u 0.151856  10.760u 0.151704  10.780u 0.151563
+ 10.800u 0.151434  10.820u 0.151314  10.840u 0.151205  10.860u 0.151104  10.880u 0.151011  10.900u 0.150925
+ 10.920u 0.150847  10.940u 0.150775  10.960u 0.150709  10.980u 0.150648  11.000u 0.150592  11.020u 0.150541
+ 11.040u 0.150494  11.060u 0.150452  11.080u 0.150412  11.100u 0.150376  11.120u 0.150343  11.140u 0.150313
+ 11.160u 0.150286  11.180u 0.150261  11.200u 0.150237  11.220u 0.150216  11.240u 0.150197  11.260u 0.150180
+ 11.280u 0.150164  11.300u 0.150149  11.320u 0.150136  11.340u 0.150123  11.360u 0.150112  11.380u 0.150102
+ 11.400u 0.150093  11.420u 0.150084  11.440u 0.150077  11.460u 0.150070  11.480u 0.150063  11.500u 0.150058
+ 11.520u 0.150052  11.540u 0.150048  11.560u 0.150043  11.580u 0.150039  11.600u 0.150036  11.620u 0.150032
+ 11.640u 0.150029  11.660u 0.150027  11.680u 0.150024  11.700u 0.150022  11.720u 0.150020  11.740u 0.150018
+ 11.760u 0.150016  11.780u 0.150015  11.800u 0.150013  11.820u 0.150012  11.840u 0.150011  11.860u 0.150010
+ 11.880u 0.150009  11.900u 0.150008  11.920u 0.150007  11.940u 0.150007  11.960u 0.150006  11.980u 0.150005
+ 12.000u 0.150005  12.020u 0.150004  12.040u 0.150004  12.060u 0.150004  12.080u 0.150003  12.100u 0.150003
+ 12.120u 0.150003  12.140u 0.150002  12.160u 0.150002  12.180u 0.150002  12.200u 0.150002  12.220u 0.150002
+ 12.240u 0.150001  12.260u 0.150001  12.280u 0.150001  12.300u 0.150001  12.320u 0.150001  12.340u 0.150001
+ 12.360u 0.150001  12.380u 0.150001  12.400u 0.150001  12.420u 0.150001  12.440u 0.150001  12.460u 0.150000
+ 12.480u 0.150000  12.500u 0.150000  12.520u 0.150000  12.540u 0.150000  12.560u 0.150000  12.580u 0.150000
+ 12.600u 0.150000  12.620u 0.150000  12.640u 0.150000  12.660u 0.150000  12.680u 0.150000  12.700u 0.150000
+ 12.720u 0.150000  12.740u 0.150000  12.760u 0.150000  12.780u 0.150000  12.800u 0.150000  12.820u 0.150000
+ 12.840u 0.150000  12.860u 0.150000  12.880u 0.150000  12.900u 0.150000  12.920u 0.150000  12.940u 0.150000
+ 12.960u 0.150000  12.980u 0.150000  13.000u 0.150000  13.020u 0.150000  13.040u 0.150000  13.060u 0.150000
+ 13.080u 0.150000  13.100u 0.150000  13.120u 0.150000  13.140u 0.150000  13.160u 0.150000  13.180u 0.150000
+ 13.200u 0.150000  13.220u 0.150000  13.240u 0.150000  13.260u 0.150000  13.280u 0.150000  13.300u 0.150000
+ 13.320u 0.150000  13.340u 0.150000  13.360u 0.150000  13.380u 0.150000  13.400u 0.150000  13.420u 0.150000
+ 13.440u 0.150000  13.460u 0.150000  13.480u 0.150000  13.500u 0.150000  13.520u 0.150000  13.540u 0.150000
+ 13.560u 0.150000  13.580u 0.150000  13.600u 0.150000  13.620u 0.150000  13.640u 0.150000  13.660u 0.150000
+ 13.680u 0.150000  13.700u 0.150000  13.720u 0.150000  13.740u 0.150000  13.760u 0.150000  13.780u 0.150000
+ 13.800u 0.150000  13.820u 0.150000  13.840u 0.150000  13.860u 0.150000  13.880u 0.150000  13.900u 0.150000
+ 13.920u 0.150000  13.940u 0.150000  13.960u 0.150000  13.980u 0.150000  14.000u 0.150000  14.020u 0.150342
+ 14.040u 0.152427  14.060u 0.157264  14.080u 0.165272  14.100u 0.176456  14.120u 0.190546  14.140u 0.207105
+ 14.160u 0.225602  14.180u 0.245472  14.200u 0.266153  14.220u 0.287118  14.240u 0.307886  14.260u 0.328039
+ 14.280u 0.347221  14.300u 0.365144  14.320u 0.381579  14.340u 0.396360  14.360u 0.409374  14.380u 0.420554
+ 14.400u 0.429877  14.420u 0.437356  14.440u 0.443032  14.460u 0.446972  14.480u 0.449261  14.500u 0.450000
+ 14.520u 0.449299  14.540u 0.447277  14.560u 0.444056  14.580u 0.439757  14.600u 0.434504  14.620u 0.428416
+ 14.640u 0.421609  14.660u 0.414192  14.680u 0.406271  14.700u 0.397943  14.720u 0.389299  14.740u 0.380421
+ 14.760u 0.371387  14.780u 0.362266  14.800u 0.353119  14.820u 0.344003  14.840u 0.334964  14.860u 0.326048
+ 14.880u 0.317289  14.900u 0.308720  14.920u 0.300367  14.940u 0.292252  14.960u 0.284392  14.980u 0.276801
+ 15.000u 0.269489  15.020u 0.262464  15.040u 0.255730  15.060u 0.249289  15.080u 0.243140  15.100u 0.237283
+ 15.120u 0.231713  15.140u 0.226425  15.160u 0.221413  15.180u 0.216671  15.200u 0.212190  15.220u 0.207961
+ 15.240u 0.203977  15.260u 0.200227  15.280u 0.196703  15.300u 0.193394  15.320u 0.190291  15.340u 0.187384
+ 15.360u 0.184663  15.380u 0.182120  15.400u 0.179744  15.420u 0.177528  15.440u 0.175461  15.460u 0.173536
+ 15.480u 0.171744  15.500u 0.170078  15.520u 0.168529  15.540u 0.167091  15.560u 0.165757  15.580u 0.164520
+ 15.600u 0.163373  15.620u 0.162311  15.640u 0.161328  15.660u 0.160419  15.680u 0.159579  15.700u 0.158803
+ 15.720u 0.158087  15.740u 0.157425  15.760u 0.156815  15.780u 0.156253  15.800u 0.155735  15.820u 0.155258
+ 15.840u 0.154819  15.860u 0.154415  15.880u 0.154043  15.900u 0.153702  15.920u 0.153388  15.940u 0.153100
+ 15.960u 0.152835  15.980u 0.152592  16.000u 0.152369  16.020u 0.152165  16.040u 0.151978  16.060u 0.151806
+ 16.080u 0.151649  16.100u 0.151505  16.120u 0.151374  16.140u 0.151253  16.160u 0.151143  16.180u 0.151042
+ 16.200u 0.150950  16.220u 0.150866  16.240u 0.150789  16.260u 0.150718  16.280u 0.150654  16.300u 0.150596
+ 16.320u 0.150542  16.340u 0.150493  16.360u 0.150449  16.380u 0.150408  16.400u 0.150371  16.420u 0.150338
+ 16.440u 0.150307  16.460u 0.150279  16.480u 0.150254  16.500u 0.150230  16.520u 0.150209  16.540u 0.150190
+ 16.560u 0.150173  16.580u 0.150157  16.600u 0.150142  16.620u 0.150129  16.640u 0.150117  16.660u 0.150106
+ 16.680u 0.150096  16.700u 0.150087  16.720u 0.150079  16.740u 0.150072  16.760u 0.150065  16.780u 0.150059
+ 16.800u 0.150054  16.820u 0.150048  16.840u 0.150044  16.860u 0.150040  16.880u 0.150036  16.900u 0.150033
+ 16.920u 0.150030  16.940u 0.150027  16.960u 0.150024  16.980u 0.150022  17.000u 0.150020  17.020u 0.150018
+ 17.040u 0.150016  17.060u 0.150015  17.080u 0.150013  17.100u 0.150012  17.120u 0.150011  17.140u 0.150010
+ 17.160u 0.150009  17.180u 0.150008  17.200u 0.150007  17.220u 0.150007  17.240u 0.150006  17.260u 0.150005
+ 17.280u 0.150005  17.300u 0.150004  17.320u 0.150004  17.340u 0.150004  17.360u 0.150003  17.380u 0.150003
+ 17.400u 0.150003  17.420u 0.150002  17.440u 0.150002  17.460u 0.150002  17.480u 0.150002  17.500u 0.150002
+ 17.520u 0.150001  17.540u 0.150001  17.560u 0.150001  17.580u 0.150001  17.600u 0.150001  17.620u 0.150001
+ 17.640u 0.150001  17.660u 0.150001  17.680u 0.150001  17.700u 0.150001  17.720u 0.150001  17.740u 0.150000
+ 17.760u 0.150000  17.780u 0.150000  17.800u 0.150000  17.820u 0.150000  17.840u 0.150000  17.860u 0.150000
+ 17.880u 0.150000  17.900u 0.150000  17.920u 0.150000  17.940u 0.150000  17.960u 0.150000  17.980u 0.150000
+ 18.000u 0.150000  18.020u 0.150000  18.040u 0.150000  18.060u 0.150000  18.080u 0.150000  18.100u 0.150000
+ 18.120u 0.150000  18.140u 0.150000  18.160u 0.150000  18.180u 0.150000  18.200u 0.150000  18.220u 0.150000
+ 18.240u 0.150000  18.260u 0.150000  18.280u 0.150000  18.300u 0.150000  18.320u 0.150000  18.340u 0.150000
+ 18.360u 0.150000  18.380u 0.150000  18.400u 0.150000  18.420u 0.150000  18.440u 0.150000  18.460u 0.150000
+ 18.480u 0.150000  18.500u 0.150000  18.520u 0.150000  18.540u 0.150000  18.560u 0.150000  18.580u 0.150000
+ 18.600u 0.150000  18.620u 0.150000  18.640u 0.150000  18.660u 0.150000  18.680u 0.150000  18.700u 0.150000
+ 18.720u 0.150000  18.740u 0.150000  18.760u 0.150000  18.780u 0.150000  18.800u 0.150000  18.820u 0.150000
+ 18.840u 0.150000  18.860u 0.150000  18.880u 0.150000  18.900u 0.150000  18.920u 0.150000  18.940u 0.150000
+ 18.960u 0.150000  18.980u 0.150000  19.000u 0.150000  19.020u 0.150086  19.040u 0.150607  19.060u 0.151816
+ 19.080u 0.153818  19.100u 0.156614  19.120u 0.160136  19.140u 0.164276  19.160u 0.168900  19.180u 0.173868
+ 19.200u 0.179038  19.220u 0.184279  19.240u 0.189472  19.260u 0.194510  19.280u 0.199305  19.300u 0.203786
+ 19.320u 0.207895  19.340u 0.211590  19.360u 0.214843  19.380u 0.217639  19.400u 0.219969  19.420u 0.221839
+ 19.440u 0.223258  19.460u 0.224243  19.480u 0.224815  19.500u 0.225000  19.520u 0.224825  19.540u 0.224319
+ 19.560u 0.223514  19.580u 0.222439  19.600u 0.221126  19.620u 0.219604  19.640u 0.217902  19.660u 0.216048
+ 19.680u 0.214068  19.700u 0.211986  19.720u 0.209825  19.740u 0.207605  19.760u 0.205347  19.780u 0.203066
+ 19.800u 0.200780  19.820u 0.198501  19.840u 0.196241  19.860u 0.194012  19.880u 0.191822  19.900u 0.189680
+ 19.920u 0.187592  19.940u 0.185563  19.960u 0.183598  19.980u 0.181700  20.000u 0.179872  20.020u 0.178116
+ 20.040u 0.176432  20.060u 0.174822  20.080u 0.173285  20.100u 0.171821  20.120u 0.170428  20.140u 0.169106
+ 20.160u 0.167853  20.180u 0.166668  20.200u 0.165547  20.220u 0.164490  20.240u 0.163494  20.260u 0.162557
+ 20.280u 0.161676  20.300u 0.160848  20.320u 0.160073  20.340u 0.159346  20.360u 0.158666  20.380u 0.158030
+ 20.400u 0.157436  20.420u 0.156882  20.440u 0.156365  20.460u 0.155884  20.480u 0.155436  20.500u 0.155019
+ 20.520u 0.154632  20.540u 0.154273  20.560u 0.153939  20.580u 0.153630  20.600u 0.153343  20.620u 0.153078
+ 20.640u 0.152832  20.660u 0.152605  20.680u 0.152395  20.700u 0.152201  20.720u 0.152022  20.740u 0.151856
+ 20.760u 0.151704  20.780u 0.151563  20.800u 0.151434  20.820u 0.151314  20.840u 0.151205  20.860u 0.151104
+ 20.880u 0.151011  20.900u 0.150925  20.920u 0.150847  20.940u 0.150775  20.960u 0.150709  20.980u 0.150648
+ 21.000u 0.150592  21.020u 0.150541  21.040u 0.150494  21.060u 0.150452  21.080u 0.150412  21.100u 0.150376
+ 21.120u 0.150343  21.140u 0.150313  21.160u 0.150286  21.180u 0.150261  21.200u 0.150237  21.220u 0.150216
+ 21.240u 0.150197  21.260u 0.150180  21.280u 0.150164  21.300u 0.150149  21.320u 0.150136  21.340u 0.150123
+ 21.360u 0.150112  21.380u 0.150102  21.400u 0.150093  21.420u 0.150084  21.440u 0.150077  21.460u 0.150070
+ 21.480u 0.150063  21.500u 0.150058  21.520u 0.150052  21.540u 0.150048  21.560u 0.150043  21.580u 0.150039
+ 21.600u 0.150036  21.620u 0.150032  21.640u 0.150029  21.660u 0.150027  21.680u 0.150024  21.700u 0.150022
+ 21.720u 0.150020  21.740u 0.150018  21.760u 0.150016  21.780u 0.150015  21.800u 0.150013  21.820u 0.150012
+ 21.840u 0.150011  21.860u 0.150010  21.880u 0.150009  21.900u 0.150008  21.920u 0.150007  21.940u 0.150007
+ 21.960u 0.150006  21.980u 0.150005  22.000u 0.150005  22.020u 0.150004  22.040u 0.150004  22.060u 0.150004
+ 22.080u 0.150003  22.100u 0.150003  22.120u 0.150003  22.140u 0.150002  22.160u 0.150002  22.180u 0.150002
+ 22.200u 0.150002  22.220u 0.150002  22.240u 0.150001  22.260u 0.150001  22.280u 0.150001  22.300u 0.150001
+ 22.320u 0.150001  22.340u 0.150001  22.360u 0.150001  22.380u 0.150001  22.400u 0.150001  22.420u 0.150001
+ 22.440u 0.150001  22.460u 0.150000  22.480u 0.150000  22.500u 0.150000  22.520u 0.150000  22.540u 0.150000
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
+ 24.000u 0.150000  24.020u 0.150171  24.040u 0.151213  24.060u 0.153632  24.080u 0.157636  24.100u 0.163228
+ 24.120u 0.170273  24.140u 0.178552  24.160u 0.187801  24.180u 0.197736  24.200u 0.208077  24.220u 0.218559
+ 24.240u 0.228943  24.260u 0.239020  24.280u 0.248611  24.300u 0.257572  24.320u 0.265790  24.340u 0.273180
+ 24.360u 0.279687  24.380u 0.285277  24.400u 0.289939  24.420u 0.293678  24.440u 0.296516  24.460u 0.298486
+ 24.480u 0.299631  24.500u 0.300000  24.520u 0.299650  24.540u 0.298639  24.560u 0.297028  24.580u 0.294878
+ 24.600u 0.292252  24.620u 0.289208  24.640u 0.285804  24.660u 0.282096  24.680u 0.278136  24.700u 0.273972
+ 24.720u 0.269649  24.740u 0.265211  24.760u 0.260694  24.780u 0.256133  24.800u 0.251560  24.820u 0.247001
+ 24.840u 0.242482  24.860u 0.238024  24.880u 0.233645  24.900u 0.229360  24.920u 0.225184  24.940u 0.221126
+ 24.960u 0.217196  24.980u 0.213400  25.000u 0.209744  25.020u 0.206232  25.040u 0.202865  25.060u 0.199644
+ 25.080u 0.196570  25.100u 0.193641  25.120u 0.190856  25.140u 0.188212  25.160u 0.185707  25.180u 0.183335
+ 25.200u 0.181095  25.220u 0.178981  25.240u 0.176989  25.260u 0.175114  25.280u 0.173351  25.300u 0.171697
+ 25.320u 0.170145  25.340u 0.168692  25.360u 0.167332  25.380u 0.166060  25.400u 0.164872  25.420u 0.163764
+ 25.440u 0.162731  25.460u 0.161768  25.480u 0.160872  25.500u 0.160039  25.520u 0.159265  25.540u 0.158546
+ 25.560u 0.157878  25.580u 0.157260  25.600u 0.156686  25.620u 0.156156  25.640u 0.155664  25.660u 0.155210
+ 25.680u 0.154790  25.700u 0.154402  25.720u 0.154043  25.740u 0.153713  25.760u 0.153408  25.780u 0.153127
+ 25.800u 0.152867  25.820u 0.152629  25.840u 0.152409  25.860u 0.152207  25.880u 0.152022  25.900u 0.151851
+ 25.920u 0.151694  25.940u 0.151550  25.960u 0.151418  25.980u 0.151296  26.000u 0.151185  26.020u 0.151083
+ 26.040u 0.150989  26.060u 0.150903  26.080u 0.150825  26.100u 0.150753  26.120u 0.150687  26.140u 0.150627
+ 26.160u 0.150571  26.180u 0.150521  26.200u 0.150475  26.220u 0.150433  26.240u 0.150394  26.260u 0.150359
+ 26.280u 0.150327  26.300u 0.150298  26.320u 0.150271  26.340u 0.150247  26.360u 0.150224  26.380u 0.150204
+ 26.400u 0.150186  26.420u 0.150169  26.440u 0.150154  26.460u 0.150140  26.480u 0.150127  26.500u 0.150115
+ 26.520u 0.150105  26.540u 0.150095  26.560u 0.150086  26.580u 0.150078  26.600u 0.150071  26.620u 0.150065
+ 26.640u 0.150059  26.660u 0.150053  26.680u 0.150048  26.700u 0.150044  26.720u 0.150040  26.740u 0.150036
+ 26.760u 0.150033  26.780u 0.150030  26.800u 0.150027  26.820u 0.150024  26.840u 0.150022  26.860u 0.150020
+ 26.880u 0.150018  26.900u 0.150016  26.920u 0.150015  26.940u 0.150013  26.960u 0.150012  26.980u 0.150011
+ 27.000u 0.150010  27.020u 0.150009  27.040u 0.150008  27.060u 0.150007  27.080u 0.150007  27.100u 0.150006
+ 27.120u 0.150005  27.140u 0.150005  27.160u 0.150004  27.180u 0.150004  27.200u 0.150004  27.220u 0.150003
+ 27.240u 0.150003  27.260u 0.150003  27.280u 0.150002  27.300u 0.150002  27.320u 0.150002  27.340u 0.150002
+ 27.360u 0.150002  27.380u 0.150001  27.400u 0.150001  27.420u 0.150001  27.440u 0.150001  27.460u 0.150001
+ 27.480u 0.150001  27.500u 0.150001  27.520u 0.150001  27.540u 0.150001  27.560u 0.150001  27.580u 0.150001
+ 27.600u 0.150000  27.620u 0.150000  27.640u 0.150000  27.660u 0.150000  27.680u 0.150000  27.700u 0.150000
+ 27.720u 0.150000  27.740u 0.150000  27.760u 0.150000  27.780u 0.150000  27.800u 0.150000  27.820u 0.150000
+ 27.840u 0.150000  27.860u 0.150000  27.880u 0.150000  27.900u 0.150000  27.920u 0.150000  27.940u 0.150000
+ 27.960u 0.150000  27.980u 0.150000  28.000u 0.150000  28.020u 0.150000  28.040u 0.150000  28.060u 0.150000
+ 28.080u 0.150000  28.100u 0.150000  28.120u 0.150000  28.140u 0.150000  28.160u 0.150000  28.180u 0.150000
+ 28.200u 0.150000  28.220u 0.150000  28.240u 0.150000  28.260u 0.150000  28.280u 0.150000  28.300u 0.150000
+ 28.320u 0.150000  28.340u 0.150000  28.360u 0.150000  28.380u 0.150000  28.400u 0.150000  28.420u 0.150000
+ 28.440u 0.150000  28.460u 0.150000  28.480u 0.150000  28.500u 0.150000  28.520u 0.150000  28.540u 0.150000
+ 28.560u 0.150000  28.580u 0.150000  28.600u 0.150000  28.620u 0.150000  28.640u 0.150000  28.660u 0.150000
+ 28.680u 0.150000  28.700u 0.150000  28.720u 0.150000  28.740u 0.150000  28.760u 0.150000  28.780u 0.150000
+ 28.800u 0.150000  28.820u 0.150000  28.840u 0.150000  28.860u 0.150000  28.880u 0.150000  28.900u 0.150000
+ 28.920u 0.150000  28.940u 0.150000  28.960u 0.150000  28.980u 0.150000  29.000u 0.150000  29.020u 0.150000
+ 29.040u 0.150000  29.060u 0.150000  29.080u 0.150000  29.100u 0.150000  29.120u 0.150000  29.140u 0.150000
+ 29.160u 0.150000  29.180u 0.150000  29.200u 0.150000  29.220u 0.150000  29.240u 0.150000  29.260u 0.150000
+ 29.280u 0.150000  29.300u 0.150000  29.320u 0.150000  29.340u 0.150000  29.360u 0.150000  29.380u 0.150000
+ 29.400u 0.150000  29.420u 0.150000  29.440u 0.150000  29.460u 0.150000  29.480u 0.150000  29.500u 0.150000
+ 29.520u 0.150000  29.540u 0.150000  29.560u 0.150000  29.580u 0.150000  29.600u 0.150000  29.620u 0.150000
+ 29.640u 0.150000  29.660u 0.150000  29.680u 0.150000  29.700u 0.150000  29.720u 0.150000  29.740u 0.150000
+ 29.760u 0.150000  29.780u 0.150000  29.800u 0.150000  29.820u 0.150000  29.840u 0.150000  29.860u 0.150000
+ 29.880u 0.150000  29.900u 0.150000  29.920u 0.150000  29.940u 0.150000  29.960u 0.150000  29.980u 0.150000 )
Rsh     vsh_s    vsh      1k

* peak reset, 1 us before each pulse
Vpr     pr_s     0        PWL(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0
+                             7.5u 0 7.501u {vdd} 8.5u {vdd} 8.501u 0
+                             12.5u 0 12.501u {vdd} 13.5u {vdd} 13.501u 0
+                             17.5u 0 17.501u {vdd} 18.5u {vdd} 18.501u 0
+                             22.5u 0 22.501u {vdd} 23.5u {vdd} 23.501u 0)
Rpr     pr_s     peak_reset 200

* device under test and ADC load
Xdut    vdd 0 vsh peak_reset held vbn vbp  peak_detector
Cadc    held     0        5p

.control
tran 5n 27u 0 5n
meas tran rest   find v(vsh)  at=3.5u
meas tran held0  find v(held) at=3.5u
meas tran vp1 max v(vsh) from=4u to=6u
meas tran h1 find v(held) at=6.5u
meas tran vp2 max v(vsh) from=9u to=11u
meas tran h2 find v(held) at=11.5u
meas tran vp3 max v(vsh) from=14u to=16u
meas tran h3 find v(held) at=16.5u
meas tran h3b find v(held) at=16.5u
meas tran vp4 max v(vsh) from=19u to=21u
meas tran h4 find v(held) at=21.5u
meas tran vp5 max v(vsh) from=24u to=26u
meas tran h5 find v(held) at=26.5u
meas tran d5a find v(held) at=24.9u
meas tran d5b find v(held) at=26.9u
let rest_error_mv = (held0 - rest) * 1e3
let e1 = (h1 - vp1) * 1e3
let e2 = (h2 - vp2) * 1e3
let e3 = (h3 - vp3) * 1e3
let e4 = (h4 - vp4) * 1e3
let e5 = (h5 - vp5) * 1e3
let droop_mv = (d5a - d5b) * 1e3
echo "rest_error_mv = $&rest_error_mv"
echo "error_025fc_mv = $&e1"
echo "error_1fc_mv = $&e2"
echo "error_4fc_mv = $&e3"
echo "error_1fc_after_4fc_mv = $&e4"
echo "error_2fc_mv = $&e5"
echo "droop_mv = $&droop_mv"
set filetype=ascii
write peak_tb.raw v(vsh) v(held) v(xdut.hold) v(xdut.gate) v(xdut.first) v(xdut.preset) v(xdut.fpreset) v(xdut.left) v(xdut.pull_b)
.endc
.end
