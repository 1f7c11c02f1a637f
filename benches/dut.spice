* MONITOR AND ITS LOADS
xdut vdd 0 vcal clk en rst_n cal_done trim0 trim1 trim2 trim3 trim4 irotrip
crst rst_n 0 1p
ccal_done cal_done 0 20f
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f
ctrim3 trim3 0 20f
ctrim4 trim4 0 20f
