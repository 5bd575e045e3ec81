* provisional
.param code_m50=500
.param code_m40=480
.param code_27=200
.param code_125=8
.param code_135=0
