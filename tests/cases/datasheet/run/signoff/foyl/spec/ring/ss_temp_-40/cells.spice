* The cells of bench X
* ilfd
.subckt ilfd injp injn
.ends
