* {reference} through its copy against {target}
{preamble}
.include "{devices}"
.temp {temp}
.option gmin=1e-15
.param fit_dvt=0 fit_mu=1 fit_l={length}

* the operating point sees the sweep at VDD, so the swept copies give Ion there
vsweep sweep 0 {vdd}
vrail rail 0 {rail}
egate gate rail sweep 0 {sense}

xfitted dfitted gate rail rail {fitted} w={width} l={{fit_l}} dvt={{fit_dvt}} mu={{fit_mu}}
vfitted dfitted 0 {drain_0}
xfitted_off0 dfitted_off0 rail sfitted_off0 rail {fitted} w={width} l={{fit_l}} dvt={{fit_dvt}} mu={{fit_mu}}
vfitted_drain0 dfitted_off0 0 {drain_0}
vfitted_source0 sfitted_off0 0 {rail}
xfitted_off1 dfitted_off1 rail sfitted_off1 rail {fitted} w={width} l={{fit_l}} dvt={{fit_dvt}} mu={{fit_mu}}
vfitted_drain1 dfitted_off1 0 {drain_1}
vfitted_source1 sfitted_off1 0 {rail}
xfitted_off2 dfitted_off2 rail sfitted_off2 rail {fitted} w={width} l={{fit_l}} dvt={{fit_dvt}} mu={{fit_mu}}
vfitted_drain2 dfitted_off2 0 {drain_2}
vfitted_source2 sfitted_off2 0 {rail}

xtarget dtarget gate rail rail {target_call} w={width} l={{fit_l}}
vtarget dtarget 0 {drain_0}
xtarget_off0 dtarget_off0 rail starget_off0 rail {target_call} w={width} l={{fit_l}}
vtarget_drain0 dtarget_off0 0 {drain_0}
vtarget_source0 starget_off0 0 {rail}
xtarget_off1 dtarget_off1 rail starget_off1 rail {target_call} w={width} l={{fit_l}}
vtarget_drain1 dtarget_off1 0 {drain_1}
vtarget_source1 starget_off1 0 {rail}
xtarget_off2 dtarget_off2 rail starget_off2 rail {target_call} w={width} l={{fit_l}}
vtarget_drain2 dtarget_off2 0 {drain_2}
vtarget_source2 starget_off2 0 {rail}
.end
