.subckt comparator vdd vss inp inn out ib

* bias
* diode for 2 uA, two fingers of the tail's 10 um
xm1 ib ib vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 16 uA at gm/id 20, saturated with 0.3 V across it at ss, -40 C, 1.08 V
* the long channel keeps its current within 3% from 1.08 to 1.32 V
xm2 tail ib vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=54.4p ad=54.4p ps=320.7u pd=320.7u

* input pair
* the well sits on the common source, so no body effect raises vsg
* gm/id about 22 at 8 uA, short to keep the first stage output light
xm3 load inp tail tail sg13_lv_pmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm4 first inn tail tail sg13_lv_pmos w=16u l=0.3u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* mirror load at gm/id about 11
xm5 load load vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 first load vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
* twice xm6 for 16 uA at the same vgs, so no systematic offset
xm7 second first vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 16 uA, which flows only once first has crossed
xm8 second ib vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* buffer
* drives the stop tree and the control input, about 90 fF
* the strong pull-down lowers the trip point, which balances the delay against vdd at tt
xm9 out second vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm10 out second vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends
