* Strike on clkneg of sg13g2_dfrbp_1 with 1 stored and CLK low, D held at 1 and at 0

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies and held inputs
Vvdd vdd 0 1.2
Vclk clk 0 0
Vreset reset_b 0 1.2
Vd d 0 1.2

x1 q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1

* strike to VSS
* The source reaches into the cell by the flattened net name x1.clkneg, so the kit netlist is used unchanged.
* The charge in fC is the DC value of vcharge, so the loop can alter it without parsing the deck again.
.param tstrike=100p trise=5p tfall=50p
Vcharge charge 0 0
Bstrike x1.clkneg 0 I = v(charge)*1e-15/(tfall-trise)
+ * (exp(-max(time-tstrike,0)/tfall) - exp(-max(time-tstrike,0)/trise))

* slave holds 1
.ic v(x1.net5)=1.2 v(x1.net2)=0

.control
set num_threads=1
foreach dlevel 1.2 0
  foreach fc 4 8 16 24 28 29 32 64
    alter vd dc = $dlevel
    alter vcharge dc = $fc
    tran 1p 1.6n
    meas tran qbefore find v(q) at=99p
    meas tran clkneg_min min v(x1.clkneg)
    meas tran qmin min v(q)
    let qend = v(q)[length(v(q)) - 1]
    echo "result d=$dlevel fc=$fc qbefore=$&qbefore clkneg_min=$&clkneg_min qmin=$&qmin qend=$&qend"
    destroy all
  end
end
.endc

.end
