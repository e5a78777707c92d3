HAYROT model array capacitances
* The array with its phases held, each node driven in turn; lone capacitors of the loads

* Held phase lines, 1 = on
.param on1=0 on2=0 on3=0 on4=0 on5=0

vdd vdd 0 {vdd}
vp1 p1 0 {vdd*on1}
vp2 p2 0 {vdd*on2}
vp3 p3 0 {vdd*on3}
vp4 p4 0 {vdd*on4}
vp5 p5 0 {vdd*on5}
vp1b p1b 0 {vdd*(1 - on1)}
vp2b p2b 0 {vdd*(1 - on2)}
vp3b p3b 0 {vdd*(1 - on3)}
vp4b p4b 0 {vdd*(1 - on4)}
vp5b p5b 0 {vdd*(1 - on5)}

* Nodes at mid supply, the driven one with 1 V AC
vch1p ch1p 0 {vdd/2} ac 0
vch2p ch2p 0 {vdd/2} ac 0
vch3p ch3p 0 {vdd/2} ac 0
vch4p ch4p 0 {vdd/2} ac 0
vch1n ch1n 0 {vdd/2} ac 0
vch2n ch2n 0 {vdd/2} ac 0
vch3n ch3n 0 {vdd/2} ac 0
vch4n ch4n 0 {vdd/2} ac 0
vrst rst 0 {vdd/2} ac 0

xarray vdd 0 ch1p ch2p ch3p ch4p ch1n ch2n ch3n ch4n rst p1 p2 p3 p4 p5 p1b p2b p3b p4b p5b caparray

* Lone capacitors: the ADC's 1 pF, GIN's and GFB's level shifters
xcadc nadc 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vadc nadc 0 0 ac 0
xcgin ngin 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
vgin ngin 0 0 ac 0

.control
set num_threads=1
* Loads at 1 MHz
foreach source vadc vgin
  alter $source acmag=1
  ac lin 1 1meg 1meg
  let c = -imag(i($source))/(2*pi*1e6)
  echo "load $source"
  echo "c = $&c"
  alter $source acmag=0
end

* Each node alone, then with the sampling capacitors that phase 1 connects
foreach phase 0 1
  alterparam on1=$phase
  reset
  foreach source vch1p vch2p vch3p vch4p vch1n vch2n vch3n vch4n
    alter $source acmag=1
    ac lin 1 1meg 1meg
    let c = -imag(i($source))/(2*pi*1e6)
    ac lin 1 100meg 100meg
    let g = -real(i($source))
    echo "node $source phase $phase"
    echo "c = $&c"
    echo "g = $&g"
    alter $source acmag=0
  end
end
.endc
.end
