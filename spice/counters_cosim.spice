* auric_pump counters in cosimulation

* Bridges switch at mid-rail with 1 ps delays, and kit cells shape every edge
.model counters_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model counters_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)
* counters_delay (the counters' clock-to-output delay) is set by each testbench
.model counters_model d_cosim simulation="$ROOT/build/cosim/swallow_counters.so" delay={counters_delay}

* The RTL draws no supply current, so VDDC only names the rail of the kit-cell version.
.subckt counters VDDC VSS CLK RESETN PD HOLD REF UPDN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ DIV5 FB ARM LOCK
acounters_in [RESETN CLK CH6 CH5 CH4 CH3 CH2 CH1 CH0 REF HOLD PD UPDN]
+ [d_resetn d_clk d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_ref d_hold d_pd d_updn] counters_adc
acounters [d_resetn d_clk d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0 d_ref d_hold d_pd d_updn]
+ [d_div5 d_fb d_arm d_lock] counters_model
acounters_out [d_div5 d_fb d_arm d_lock] [DIV5 FB ARM LOCK] counters_dac
.ends counters
