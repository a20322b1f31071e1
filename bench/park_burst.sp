Write bitline park during a write burst
* Sixteen write drivers write all ones and all zeros in turn for 32 cycles of 20 ns,
* then the macro idles. All ones returns the most charge to VPARK. Each bitline
* carries its estimated 26 fF.

* VINT follows VEXT below the switching point and is regulated to 1.55 V above it,
* unless the run sets vint itself.
.param vint={min(vdd, 1.55)}

* supplies
vvint vint 0 {vint}
vvss vss 0 0

* write enable for 32 cycles, data toggling every cycle
vwen wen 0 pwl(
+ 0 0 0.4n 0 0.6n {vint} 10.9n {vint} 11.1n 0 20.4n 0 20.6n {vint} 30.9n {vint} 
+ 31.1n 0 40.4n 0 40.6n {vint} 50.9n {vint} 51.1n 0 60.4n 0 60.6n {vint} 
+ 70.9n {vint} 71.1n 0 80.4n 0 80.6n {vint} 90.9n {vint} 91.1n 0 100.4n 0 
+ 100.6n {vint} 110.9n {vint} 111.1n 0 120.4n 0 120.6n {vint} 130.9n {vint} 
+ 131.1n 0 140.4n 0 140.6n {vint} 150.9n {vint} 151.1n 0 160.4n 0 160.6n {vint} 
+ 170.9n {vint} 171.1n 0 180.4n 0 180.6n {vint} 190.9n {vint} 191.1n 0 200.4n 0 
+ 200.6n {vint} 210.9n {vint} 211.1n 0 220.4n 0 220.6n {vint} 230.9n {vint} 
+ 231.1n 0 240.4n 0 240.6n {vint} 250.9n {vint} 251.1n 0 260.4n 0 260.6n {vint} 
+ 270.9n {vint} 271.1n 0 280.4n 0 280.6n {vint} 290.9n {vint} 291.1n 0 300.4n 0 
+ 300.6n {vint} 310.9n {vint} 311.1n 0 320.4n 0 320.6n {vint} 330.9n {vint} 
+ 331.1n 0 340.4n 0 340.6n {vint} 350.9n {vint} 351.1n 0 360.4n 0 360.6n {vint} 
+ 370.9n {vint} 371.1n 0 380.4n 0 380.6n {vint} 390.9n {vint} 391.1n 0 400.4n 0 
+ 400.6n {vint} 410.9n {vint} 411.1n 0 420.4n 0 420.6n {vint} 430.9n {vint} 
+ 431.1n 0 440.4n 0 440.6n {vint} 450.9n {vint} 451.1n 0 460.4n 0 460.6n {vint} 
+ 470.9n {vint} 471.1n 0 480.4n 0 480.6n {vint} 490.9n {vint} 491.1n 0 500.4n 0 
+ 500.6n {vint} 510.9n {vint} 511.1n 0 520.4n 0 520.6n {vint} 530.9n {vint} 
+ 531.1n 0 540.4n 0 540.6n {vint} 550.9n {vint} 551.1n 0 560.4n 0 560.6n {vint} 
+ 570.9n {vint} 571.1n 0 580.4n 0 580.6n {vint} 590.9n {vint} 591.1n 0 600.4n 0 
+ 600.6n {vint} 610.9n {vint} 611.1n 0 620.4n 0 620.6n {vint} 630.9n {vint} 
+ 631.1n 0)
vda da 0 pwl(
+ 0 0 0.2n 0 0.4n {vint} 20.2n {vint} 20.4n 0 40.2n 0 40.4n {vint} 60.2n {vint} 
+ 60.4n 0 80.2n 0 80.4n {vint} 100.2n {vint} 100.4n 0 120.2n 0 120.4n {vint} 
+ 140.2n {vint} 140.4n 0 160.2n 0 160.4n {vint} 180.2n {vint} 180.4n 0 200.2n 0 
+ 200.4n {vint} 220.2n {vint} 220.4n 0 240.2n 0 240.4n {vint} 260.2n {vint} 
+ 260.4n 0 280.2n 0 280.4n {vint} 300.2n {vint} 300.4n 0 320.2n 0 320.4n {vint} 
+ 340.2n {vint} 340.4n 0 360.2n 0 360.4n {vint} 380.2n {vint} 380.4n 0 400.2n 0 
+ 400.4n {vint} 420.2n {vint} 420.4n 0 440.2n 0 440.4n {vint} 460.2n {vint} 
+ 460.4n 0 480.2n 0 480.4n {vint} 500.2n {vint} 500.4n 0 520.2n 0 520.4n {vint} 
+ 540.2n {vint} 540.4n 0 560.2n 0 560.4n {vint} 580.2n {vint} 580.4n 0 600.2n 0 
+ 600.4n {vint} 620.2n {vint} 620.4n 0)

* park generator and its 16 columns
xpark vint vss wen vpark wbl_park
xwd0 vint vss vpark wen da wbl0 write_driver
cwbl0 wbl0 vss 26f
xwd1 vint vss vpark wen da wbl1 write_driver
cwbl1 wbl1 vss 26f
xwd2 vint vss vpark wen da wbl2 write_driver
cwbl2 wbl2 vss 26f
xwd3 vint vss vpark wen da wbl3 write_driver
cwbl3 wbl3 vss 26f
xwd4 vint vss vpark wen da wbl4 write_driver
cwbl4 wbl4 vss 26f
xwd5 vint vss vpark wen da wbl5 write_driver
cwbl5 wbl5 vss 26f
xwd6 vint vss vpark wen da wbl6 write_driver
cwbl6 wbl6 vss 26f
xwd7 vint vss vpark wen da wbl7 write_driver
cwbl7 wbl7 vss 26f
xwd8 vint vss vpark wen da wbl8 write_driver
cwbl8 wbl8 vss 26f
xwd9 vint vss vpark wen da wbl9 write_driver
cwbl9 wbl9 vss 26f
xwd10 vint vss vpark wen da wbl10 write_driver
cwbl10 wbl10 vss 26f
xwd11 vint vss vpark wen da wbl11 write_driver
cwbl11 wbl11 vss 26f
xwd12 vint vss vpark wen da wbl12 write_driver
cwbl12 wbl12 vss 26f
xwd13 vint vss vpark wen da wbl13 write_driver
cwbl13 wbl13 vss 26f
xwd14 vint vss vpark wen da wbl14 write_driver
cwbl14 wbl14 vss 26f
xwd15 vint vss vpark wen da wbl15 write_driver
cwbl15 wbl15 vss 26f

* settle the standby divider before the burst
.ic v(vpark)=0.25

.control
save v(vpark) i(vvint) v(wen)
tran 20p 2u

* park level in the burst and after it
meas tran vpark_max_v max v(vpark) from=0 to=700n
meas tran vpark_min_v min v(vpark) from=0 to=700n
meas tran vpark_burst_end_v find v(vpark) at=660n
meas tran vpark_idle_v find v(vpark) at=2u

* standby current once the burst has settled
meas tran i_idle avg i(vvint) from=1.5u to=2u
let i_standby_ua = -i_idle * 1e6
echo "i_standby_ua = $&i_standby_ua"
.endc
.end
