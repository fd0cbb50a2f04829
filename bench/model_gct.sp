SEMPER-GAIN model block: the GCT channel against its gate voltage
* tools/model_bench.py runs this deck with gct_channel.sp in the run folder: the channel's
* fingers as taken from the netlist, ends d and s, gate g, bulk b. rhigh holds both ends at 0 V.
.include gct_channel.sp
.param vc_off=0 vc_step=0.01
.param freq_points=9 freq_start=2.1e9 freq_stop=2.5e9
.csparam vc_off={vc_off}
.csparam vc_step={vc_step}
.csparam vc_points={floor(vdd/vc_step + 0.5) + 1}
.csparam freq_points={freq_points}
.csparam freq_start={freq_start}
.csparam freq_stop={freq_stop}

xgct cha gate chb 0 gct_channel
vport1 cha 0 dc 0 ac 1 portnum 1 z0 50
vport2 chb 0 dc 0 ac 0 portnum 2 z0 50
vgate gate 0 dc 0

.control
set noaskquit
let k = 0
while k < vc_points
  let vc = vc_off + k*vc_step
  alter vgate dc = $&vc
  op
  sp lin $&freq_points $&freq_start $&freq_stop
  echo "vc $&k $&vc"
  let f = 0
  while f < freq_points
    let re = real(s_1_1[f])
    let im = imag(s_1_1[f])
    echo "gs $&f $&k 0 0 $&re $&im"
    let re = real(s_1_2[f])
    let im = imag(s_1_2[f])
    echo "gs $&f $&k 0 1 $&re $&im"
    let re = real(s_2_1[f])
    let im = imag(s_2_1[f])
    echo "gs $&f $&k 1 0 $&re $&im"
    let re = real(s_2_2[f])
    let im = imag(s_2_2[f])
    echo "gs $&f $&k 1 1 $&re $&im"
    let f = f + 1
  end
  setplot const
  let k = k + 1
end
.endc
.end
