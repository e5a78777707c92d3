* HAYROT bench timing
* Every value is a plain number, since hayrot/plan.py reads this file too.

* Clock and ADC
.param clock_period=15.625n
.param first_edge=1n
.param adc_periods=8

* Function bench
.param function_ramp=1u
.param function_tone=200k
.param function_amplitude=50m
.param function_start=3u
.param function_stop=8u

* Tone set of the response, trim and untrimmed benches, 5 mV peak each, so that
* the tones on +DC stay within full scale and their products stay small
.param tone_amplitude=5m
.param tone1=200k
.param tone2=400k
.param tone3=600k
.param tone4=800k
.param tone5=1.0meg
.param tone6=1.2meg
.param tone7=1.4meg
.param tone8=10meg
.param dc_level=50m

* Response bench
* Tones on +DC from power-up, then power-down with -DC, wake-up and a -DC window
.param response_tone_start=3.5u
.param response_tone_stop=8.5u
.param response_pd_start=8.5u
.param response_pd_stop=9.5u
.param response_final_start=14.5u
.param response_stop=15.5u

* Trim run of the response bench and of make sim
* The tones are fitted over 10 us, one whole period of 100 kHz, since fits over
* half a period swung by up to 0.8 dB with the window at ss and ff.
.param trim_tone=100k
.param trim_tone_start=3.5u
.param trim_tone_stop=13.5u
.param trim_minus_start=15.5u
.param trim_stop=16u

* make sim's quick response
* Tones on a 250 kHz grid, fitted over one 4 us period of it
.param sim_tone1=250k
.param sim_tone2=500k
.param sim_tone3=750k
.param sim_tone4=1meg
.param sim_tone5=1.25meg
.param sim_tone6=1.5meg
.param sim_start=3u
.param sim_stop=7u

* Untrimmed bench
* Tones on +DC from power-up, then -DC
.param untrimmed_tone_start=3.5u
.param untrimmed_tone_stop=8.5u
.param untrimmed_minus_start=10.5u
.param untrimmed_stop=11u

* Stability bench
.param stability_step=3u
.param stability_before=2.5u
.param stability_judged=7u
.param stability_stop=8u

* Review runs
.param wakeup_long_entry=4u
.param wakeup_long_release=104u
.param wakeup_long_final_start=109u
.param wakeup_long_stop=110u
.param fullscale_tone=800k
.param fullscale_start=3u
.param fullscale_stop=8u

* Power-down bench
.param powerdown_entry=2.5u
.param powerdown_start=3.5u
.param powerdown_stop=4.5u

* Wake-up block bench
.param wakeup_block_entry=2.5u
.param wakeup_block_release=3.5u
.param wakeup_block_final_start=8.5u
.param wakeup_block_stop=9.5u

* Two-tone run
* The window is one period of the tones' 20 kHz spacing.
.param im3_tone1=200k
.param im3_tone2=220k
.param im3_amplitude=50m
.param im3_start=6u
.param im3_stop=56u
