.subckt comparator vdd vss inp inn out ib

* bias
* diode for 2 uA, two fingers of the tail's 10 um
xm1 ib ib vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 44 uA, the current that the input noise needs, 0.2 V above its vdsat at ss, -40 C, 1.08 V
* the long channel keeps its current within 2.1% from 1.08 to 1.32 V
xm2 tail ib vdd vdd sg13_lv_pmos w=440u l=2u ng=44 as=149.6p ad=149.6p ps=880.68u pd=880.68u

* input pair
* the well sits on the common source, so no body effect raises vsg
* gm/id 21 at tt and 16.6 at ss, 125 C; a wider pair loads first and slows the recovery
xm3 load inp tail tail sg13_lv_pmos w=48u l=0.3u ng=12 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xm4 first inn tail tail sg13_lv_pmos w=48u l=0.3u ng=12 as=16.32p ad=16.32p ps=96.68u pd=96.68u

* mirror load
* gm/id 9 at ss, 125 C, where the pair still has 0.12 V above its vdsat
* the 1.2 um length gives first a gain of 24 and a noise band of about 24 MHz
xm5 load load vss vss sg13_lv_nmos w=8u l=1.2u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm6 first load vss vss sg13_lv_nmos w=8u l=1.2u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage
* short, so it adds little to first, and wide enough to trip about 1.2 mV before the inputs balance at tt
xm7 second first vss vss sg13_lv_nmos w=11u l=0.3u ng=4 as=3.74p ad=3.74p ps=22.68u pd=22.68u
* 30 uA at tt, which flows only once first has crossed
* the short channel lets its current rise with vdd, which offsets part of the faster buffer at 1.32 V
xm8 second ib vdd vdd sg13_lv_pmos w=64u l=0.2u ng=8 as=21.76p ad=21.76p ps=128.68u pd=128.68u

* buffer
* drives the stop tree and the control input, about 90 fF
* the pull-down, twice as wide as the pull-up, keeps the trip point low, so the swing of second grows with vdd
xm9 out second vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm10 out second vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends
