.param tclk = 250n
