operating point of the csa input device and open-loop gain

.param vshift=0

* supply and bias current
vdd vdd 0 {vdd}
vbench vbench 0 3.3
ibias vbench ibias 10u

* reference
vref ref_dc 0 1.15
vac ref_source ref_dc dc 0 ac 1
rref ref_source ref 1k
cref ref 0 10p

* cells, switches open
xbias ibias vbn vbp vcn vcp vbc vdd 0 bias
xdut bl gate ref out rst hold wide vbn vbp vcn vcp vdd 0 csa
cbl bl 0 1.33p
rrst rst 0 500
rhold vdd hold 500
rwide wide 0 500

* unity feedback at DC only; vshift moves out while gate stays near ref
vshift out out_shifted {vshift}
lfeedback out_shifted gate 1e9
cground gate 0 1

* circuit temperature for kT/q
btemp temp_c 0 v=temper

.control
set noaskquit
op
let id = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmbs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let vth = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth]
let cgs = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgs])
let vgs = v(gate) - v(xdut.cs)

* low-field mobility and oxide from the model card of the bin in use
let u0 = @xdut.xm1:nshort_model.4[u0]
let ute = @xdut.xm1:nshort_model.4[ute]
let toxe = @xdut.xm1:nshort_model.4[toxe]
let vsat = @xdut.xm1:nshort_model.4[vsat]
let temp_k = v(temp_c) + 273.15
let ut = 1.380649e-23*temp_k/1.602177e-19
let mu = u0*(temp_k/300.15)^ute
let cox = 3.9*8.854e-12/toxe
let n = 1 + gmbs/gm
let w = 44.8e-6
let l = 1.8e-6
let cdet = 1.33e-12
let ispec = 2*n*mu*cox*ut^2*w/l
let ic = id/ispec
let vov_mv = 1000*(vgs - vth)
let gm_id = gm/id
let cgs_cdet = cgs/cdet
let cdet_id_ns_per_v = 1e9*cdet/id
let cdet_id_wi_bound = 1e9*6*l^2/(mu*(n*ut)^2)
let cdet_id_vs_bound = 1e9*6*mu/vsat^2
let vcs = v(xdut.cs)
echo "input device: ID $&id A, gm $&gm S, n $&n, Vth $&vth V, Cgs $&cgs F, source $&vcs V, mu $&mu m2/Vs"
let fold_offset = v(xdut.f2) - v(xdut.f1)
let sink_offset = v(xdut.s2) - v(xdut.s1)
let vga = v(xdut.ga)
let vgc = v(xdut.gc)
echo "boost loops: f2 - f1 $&fold_offset V, s2 - s1 $&sink_offset V, ga $&vga V, gc $&vgc V"
if id > 0
  echo "ic = $&ic"
  echo "vov_mv = $&vov_mv"
  echo "gm_id = $&gm_id"
  echo "cgs_cdet = $&cgs_cdet"
  echo "cdet_id_ns_per_v = $&cdet_id_ns_per_v"
  echo "cdet_id_wi_bound = $&cdet_id_wi_bound"
  echo "cdet_id_vs_bound = $&cdet_id_vs_bound"
end
destroy all

* open-loop gain over the output range
set a0_text = 1000
compose levels values 0.62 0.65 0.9 1.15 1.17
let k = 0
while k < 5
  let shift = levels[k] - 1.15
  alterparam vshift = $&shift
  reset
  ac dec 5 0.1 10
  let gain = db(v(out)/v(ref))
  let g0 = gain[0]
  let worst = $a0_text
  if g0 < worst
    set a0_text = "$&g0"
  end
  echo "output shift $&shift V: gain $&g0 dB"
  destroy
  let k = k + 1
end
let a0_db = $a0_text

if a0_db < 1000
  echo "a0_db = $&a0_db"
end
.endc

.end
