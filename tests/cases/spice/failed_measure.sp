* failed_measure    a crossing that the ramp never reaches
vramp top 0 pwl(0 0 1u 0.45)
rload top 0 1k

.tran 10n 1u
.meas tran t_cross when v(top)=0.9 rise=1
.meas tran v_end find v(top) at=1u
.end
