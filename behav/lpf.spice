* lpf (behavioural view): the same R and C as the drawn block
.param lpf_r=8k lpf_c1=45p lpf_c2=0.59p
.subckt lpf vctrl vss
* zero 1/(2*pi*R*C1) = 0.44 MHz; C2 pole 1/(2*pi*R*C1*C2/(C1+C2)) = 34 MHz at tt (R17)
R1 vctrl z {lpf_r}       $ sets the zero with C1
C1 z vss {lpf_c1}        $ integrating capacitor
C2 vctrl vss {lpf_c2}    $ 17 x 17 um MIM: ripple filter, pole above 20 MHz at ss
.ends lpf
