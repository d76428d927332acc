* The cells of bench X
* ilfd, extracted by Magic
.subckt ilfd injp injn
.ends
