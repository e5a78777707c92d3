* Clock, ADC and pins around the filter

* Clock through 50 ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} {first_edge} 0.2n 0.2n {clock_period/2 - 0.2n} {clock_period})
rclk clk_source clk 50
cclk clk 0 20f

* ADC control, one sample every eight clock periods
* Reset in period 0, track in periods 1 to 4, open 1 ns before period 5
vreset reset 0 pulse(0 {vdd} {first_edge + 0.2n} 0.1n 0.1n {clock_period - 0.8n} {adc_periods*clock_period})
vresetb resetb 0 pulse({vdd} 0 {first_edge + 0.2n} 0.1n 0.1n {clock_period - 0.8n} {adc_periods*clock_period})
vtrack track 0 pulse(0 {vdd} {first_edge + clock_period} 0.1n 0.1n {4*clock_period - 1.1n} {adc_periods*clock_period})
vtrackb trackb 0 pulse({vdd} 0 {first_edge + clock_period} 0.1n 0.1n {4*clock_period - 1.1n} {adc_periods*clock_period})
vadcref adc_ref 0 {vdd/2}

* ADC on each output
xadcp vdd 0 outp track trackb reset resetb adc_ref holdp adc_load
xadcn vdd 0 outn track trackb reset resetb adc_ref holdn adc_load

* Power-down and trim pins through 1 kOhm, trim from the deck's code
rpd pd_source pd 1k
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
vtrim0 trim0_source 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*floor(code/8)}

* Input through 1 kOhm per side
rinp sigp inp 1k
rinn sign inn 1k
cinp inp 0 100f
cinn inn 0 100f

xdut vdd 0 inp inn outp outn vcm clk pd trim0 trim1 trim2 trim3 hayrot
