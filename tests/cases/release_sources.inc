* ideal outputs gated on and off, en and ready, for the release figure tests

.param per=250p first=5n lag90=0.25 lag180=0.5 lag270=0.75
.param enrise=2n enfall=15n readyrise=6n readyfall=15.1n
.param on0='first-50p' on90='first+per*lag90-50p' on180='first+per*lag180-50p' on270='first+per*lag270-50p'
.param off0='15.25n+170p' off90='15.25n+per*lag90+170p' off180='15.25n+per*lag180+170p' off270='15.25n+per*lag270+170p'

* one stretch of ck0 scaled down by the fraction cut
.param cut=0 cutfrom=0 cutto=0

vdd vdd 0 1.2
rsupply vdd 0 1k
ven en 0 pwl(0 0 {enrise} 0 {enrise+50p} 1.2 {enfall} 1.2 {enfall+50p} 0)
vready ready 0 pwl(0 0 {readyrise} 0 {readyrise+50p} 1.2 {readyfall} 1.2 {readyfall+50p} 0)

* Each phase runs from its first pulse on, and is passed to its pin between its on and off times.
v0 train0 0 pulse(0 1.2 {first} 20p 20p 105p {per})
v90 train90 0 pulse(0 1.2 {first+per*lag90} 20p 20p 105p {per})
v180 train180 0 pulse(0 1.2 {first+per*lag180} 20p 20p 105p {per})
v270 train270 0 pulse(0 1.2 {first+per*lag270} 20p 20p 105p {per})
b0 ck0 0 v=v(train0)*u(time-{on0})*u({off0}-time)*(1-{cut}*u(time-{cutfrom})*u({cutto}-time))
b90 ck90 0 v=v(train90)*u(time-{on90})*u({off90}-time)
b180 ck180 0 v=v(train180)*u(time-{on180})*u({off180}-time)
b270 ck270 0 v=v(train270)*u(time-{on270})*u({off270}-time)

.tran 1p 17n
