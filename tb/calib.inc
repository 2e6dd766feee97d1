* ------------------------------------------------------------------------------
* calib.inc  calibration logic model cards for d_cosim
* ------------------------------------------------------------------------------
* The bridges get picosecond delays because the kit buffers around them carry
* the real edges, and the XSPICE default of 1 ns would add a false delay.
.model lunex_read        adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model lunex_drive       dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model lunex_calib_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lunex_calib.vvp"]
