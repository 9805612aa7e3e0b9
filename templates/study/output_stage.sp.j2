{#- ==========================================================================
    output_stage.sp.j2    output resistance of a pull-up near VDD
    ========================================================================== -#}
* output_stage    output resistance of the integrator's output branch
*
* A study deck only, with ideal sources. It never enters a signed-off block.
* The branch is an nfet mirror that carries the transconductor's current to
* the output against a pfet pull-up from VDD, each {{ width }} um wide. A
* bisection sets the pull-up's gate so that the branch balances with the
* output held {{ below }} V below VDD, and two operating points 5 mV apart
* give the output resistance there.

{{ header }}

.param vdd={{ vdd }} vo={{ vdd - below }} ibranch={{ current }} gate=0

* ----------------------------------------------------------------------------
* Branch
* ----------------------------------------------------------------------------

VDD   vdd   0     {vdd}
IIN   vdd   x     {ibranch}
XMD   x     x     0     0     sky130_fd_pr__nfet_01v8_lvt w={{ width }} l={{ mirror_length }}
XMO   o     x     0     0     sky130_fd_pr__nfet_01v8_lvt w={{ width }} l={{ mirror_length }}
XMP   o     pg    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ pull_up_length }}
VPG   pg    0     {gate}
VO    o     0     {vo}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Forty halvings of the gate range leave it within 1e-12 of VDD.

.control
let low = 0
let high = {{ vdd }}
let step = 0
while step < 40
  let middle = (low + high) / 2
  alterparam gate = $&middle
  reset
  op
  if i(VO) > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let balanced = i(VO)
set balanced_a = $&balanced
set gate_v = $&middle

alter VO dc = {{ vdd - below + 0.005 }}
op
let moved = i(VO)
let ro_ohm = 0.005 / abs(moved - $balanced_a)
print ro_ohm
echo gate_v = $gate_v
.endc
.end
