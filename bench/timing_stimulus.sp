* Switch timing stimulus
* The logic leaves reset and calibrates: sampling, hold, forced and compared
* decisions on both banks, and the idle configuration.
.param period={1/6e6}
vsrc_vinp vinp_source 0 1.1
vsrc_vinn vinn_source 0 0.7
vsrc_clk clk_source 0 pulse(0 {vddd} 20n 1n 1n {period/2-1n} {period})
vsrc_rst_n rst_n 0 pwl(0 0 {20n+1.5*period} 0 {20n+1.5*period+1n} {vddd})
vsrc_pd pd 0 0
* Run to the end of the last checked cycle, with steps of at most 5 ns
* The gate lines and controls move only at the edges, where the step control
* takes far shorter steps anyway.
.tran 1n 4.03u 0 5n
