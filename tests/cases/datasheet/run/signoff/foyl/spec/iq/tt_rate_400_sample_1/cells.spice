* The cells of bench X
* ilfd, extracted by the project
.subckt ilfd injp injn
.ends
