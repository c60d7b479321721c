* loop capacitor near lock at each corner of the specification
* The values are the capacitor's mean over the last 50 cycles of the fast start-up deck on the extracted core
* (tt from the start-up bench before it was split, where the loop swings by 113 ps). tt_hot and ff_hot, at 125 C
* and 1.2 or 1.32 V, serve the noise row and come from the same deck (scratch runs, where the loop swings by 115
* and 174 ps). The deck's control section must pass the temperature in with alterparam and reset before it runs,
* since numparam cannot read .temp. Any other temperature and supply starts from the nearest value, and the lock
* check voids such a run where the loop has not settled.
.param temperature=27
.param vctrl_tt=0.601
.param vctrl_ss_hot=0.271
.param vctrl_ss_cold=0.125
.param vctrl_ff_cold=0.840
.param vctrl_tt_hot=0.706
.param vctrl_ff_hot=0.959
.param vctrl_start={temperature > 75 ? (vdd > 1.26 ? vctrl_ff_hot : vdd > 1.14 ? vctrl_tt_hot : vctrl_ss_hot) : temperature < -15 ? (vdd > 1.2 ? vctrl_ff_cold : vctrl_ss_cold) : vctrl_tt}
