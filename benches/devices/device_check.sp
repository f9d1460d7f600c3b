* single-device threshold check, ss corner, -40 C and 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

* diode-connected devices, W = 4 um, L = 2 um
vdd vdd 0 1.8
ip1 gp 0 dc 1u
xp1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip2 gl 0 dc 1u
xp2 gl gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
in1 vdd gn dc 1u
xn1 gn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  foreach i 0.1u 1u 5u
    alter ip1 dc=$i
    alter ip2 dc=$i
    alter in1 dc=$i
    op
    let vsg_pfet = 1.8 - v(gp)
    let vsg_pfet_lvt = 1.8 - v(gl)
    let vgs_nfet_lvt = v(gn)
    echo temp $t current $i
    print vsg_pfet vsg_pfet_lvt vgs_nfet_lvt
  end
end
.endc
.end
