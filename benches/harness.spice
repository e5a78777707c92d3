* Clock, ADC and pins around the filter

* Clock through 50 ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n {7.8125n - 0.2n} 15.625n)
rclk clk_source clk 50
cclk clk 0 20f

* ADC control, one sample every eight clock periods
vreset reset 0 pulse(0 {vdd} 1.2n 0.1n 0.1n 14.825n 125n)
vresetb resetb 0 pulse({vdd} 0 1.2n 0.1n 0.1n 14.825n 125n)
vtrack track 0 pulse(0 {vdd} 16.625n 0.1n 0.1n 61.4n 125n)
vtrackb trackb 0 pulse({vdd} 0 16.625n 0.1n 0.1n 61.4n 125n)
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
