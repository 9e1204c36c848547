* tcam_array, cut down to its periphery switches
.subckt tcam_array KEY0 VDD VSS
xsw0 vddp STBY_P wl0 wlen we eval lat VDD VSS periph_switch
xsw1 vddp STBY_P wl1 wlen we eval lat VDD VSS periph_switch
xsw2 vddp STBY_P wl2 wlen we eval lat VDD VSS periph_switch
xsw3 vddp STBY_P wl3 wlen we eval lat VDD VSS periph_switch
xsw4 vddp STBY_P wl4 wlen we eval lat VDD VSS periph_switch
xsw5 vddp STBY_P wl5 wlen we eval lat VDD VSS periph_switch
xsw6 vddp STBY_P wl6 wlen we eval lat VDD VSS periph_switch
xsw7 vddp STBY_P wl7 wlen we eval lat VDD VSS periph_switch
xsw8 vddp STBY_P wl8 wlen we eval lat VDD VSS periph_switch
xsw9 vddp STBY_P wl9 wlen we eval lat VDD VSS periph_switch
xsw10 vddp STBY_P wl10 wlen we eval lat VDD VSS periph_switch
xsw11 vddp STBY_P wl11 wlen we eval lat VDD VSS periph_switch
xsw12 vddp STBY_P wl12 wlen we eval lat VDD VSS periph_switch
xsw13 vddp STBY_P wl13 wlen we eval lat VDD VSS periph_switch
xsw14 vddp STBY_P wl14 wlen we eval lat VDD VSS periph_switch
xsw15 vddp STBY_P wl15 wlen we eval lat VDD VSS periph_switch
cwire_vddp vddp VSS 34.691f
.ends tcam_array
