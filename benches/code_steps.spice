* threshold code held, then stepped three times, each bit through its own source resistance
.subckt code_steps th8 th7 th6 th5 th4 th3 th2 th1 th0 params: first=0 second=0 third=0 fourth=0 t1=1 t2=2 t3=3 high=1.8
.func level(code, n) {high*(floor(code/2**n) - 2*floor(code/2**(n+1)))}
vbit0 bit0 0 pwl(0 {level(first,0)} {t1} {level(first,0)} {t1+20n} {level(second,0)} {t2} {level(second,0)} {t2+20n} {level(third,0)} {t3} {level(third,0)} {t3+20n} {level(fourth,0)})
rbit0 bit0 th0 1k
vbit1 bit1 0 pwl(0 {level(first,1)} {t1} {level(first,1)} {t1+20n} {level(second,1)} {t2} {level(second,1)} {t2+20n} {level(third,1)} {t3} {level(third,1)} {t3+20n} {level(fourth,1)})
rbit1 bit1 th1 1k
vbit2 bit2 0 pwl(0 {level(first,2)} {t1} {level(first,2)} {t1+20n} {level(second,2)} {t2} {level(second,2)} {t2+20n} {level(third,2)} {t3} {level(third,2)} {t3+20n} {level(fourth,2)})
rbit2 bit2 th2 1k
vbit3 bit3 0 pwl(0 {level(first,3)} {t1} {level(first,3)} {t1+20n} {level(second,3)} {t2} {level(second,3)} {t2+20n} {level(third,3)} {t3} {level(third,3)} {t3+20n} {level(fourth,3)})
rbit3 bit3 th3 1k
vbit4 bit4 0 pwl(0 {level(first,4)} {t1} {level(first,4)} {t1+20n} {level(second,4)} {t2} {level(second,4)} {t2+20n} {level(third,4)} {t3} {level(third,4)} {t3+20n} {level(fourth,4)})
rbit4 bit4 th4 1k
vbit5 bit5 0 pwl(0 {level(first,5)} {t1} {level(first,5)} {t1+20n} {level(second,5)} {t2} {level(second,5)} {t2+20n} {level(third,5)} {t3} {level(third,5)} {t3+20n} {level(fourth,5)})
rbit5 bit5 th5 1k
vbit6 bit6 0 pwl(0 {level(first,6)} {t1} {level(first,6)} {t1+20n} {level(second,6)} {t2} {level(second,6)} {t2+20n} {level(third,6)} {t3} {level(third,6)} {t3+20n} {level(fourth,6)})
rbit6 bit6 th6 1k
vbit7 bit7 0 pwl(0 {level(first,7)} {t1} {level(first,7)} {t1+20n} {level(second,7)} {t2} {level(second,7)} {t2+20n} {level(third,7)} {t3} {level(third,7)} {t3+20n} {level(fourth,7)})
rbit7 bit7 th7 1k
vbit8 bit8 0 pwl(0 {level(first,8)} {t1} {level(first,8)} {t1+20n} {level(second,8)} {t2} {level(second,8)} {t2+20n} {level(third,8)} {t3} {level(third,8)} {t3+20n} {level(fourth,8)})
rbit8 bit8 th8 1k
.ends code_steps
