* lpf (behavioural view): second-order loop filter, the same R and C as the drawn block.
* Zero 1/(2*pi*R*C1) = 0.44 MHz; C2 pole 1/(2*pi*R*C1*C2/(C1+C2)) = 18.5 MHz.
.param lpf_r=8k lpf_c1=45p lpf_c2=1.1p
.subckt lpf vctrl vss
R1 vctrl z {lpf_r}       $ sets the zero with C1
C1 z vss {lpf_c1}        $ integrating capacitor
C2 vctrl vss {lpf_c2}    $ C1/40: ripple filter, pole well above the loop bandwidth
.ends lpf
