* housekeeping ADC stand-in, tracking, on its own supply
vadc vdd_adc 0 {vdd}
vclock clock_src 0 {vdd}
rclock clock_src clock 1k
vclear clear_src 0 0
rclear clear_src clear 1k
xadc vdd_adc 0 vout clock clear sample rt_sampler
