radka28 S-parameters against the return common to the input and the output

.include spice/inductor.spice
.include spice/radka28_inductors.spice
.include spice/radka28_core.spice
.include spice/radka28.spice
.include spice/fixture.spice

* 50 ohm ports: the source at the pad's ground, the line returning in node ground, so that
* lcommon lies in both the input's and the output's return
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout ground dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.options method=gear reltol=1e-4

.control
* Step the common return in pH at each Q; the post script reads every file
foreach q 15 30
  foreach ph 0 2 4 6 8 10 12 15 20 25 30 40
    alterparam qind = $q
    alterparam lcommon = {$ph*1e-12}
    reset
    sp lin 179 1e9 90e9
    set name = common_{$ph}ph_q{$q}.s2p
    wrs2p $name
  end
end
.endc

.end
