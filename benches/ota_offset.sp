integrator OTA input offset in unity feedback

* ============================================================================
* ota_offset.sp   OTA input offset, unity feedback at VCM
* ============================================================================

.include ../spice/ota.spice

Vdd       vdd      0        {vdd}

* ----------------------------------------------------------------------------
* Bias and common mode
* ----------------------------------------------------------------------------
* IB comes from VDD, as the bias block's PMOS output sources it, and VCM
* from the divider's VDD/2 through its 25 kOhm.
Iota      vdd      ib       2.5u
Rota      vdd      ib       20meg
Cota      ib       0        1p
Vcm       vcm_src  0        {vdd/2}
Rcm       vcm_src  vcm      25k

* ----------------------------------------------------------------------------
* Unity feedback
* ----------------------------------------------------------------------------
* Each output drives the opposite input, as the integrator closes the loop
* at DC. The integrator's XP is INM and XM is INP, so XP less XM there is
* minus the figure printed here.
Vfp       outm     inp      0
Vfm       outp     inm      0

Xdut      vdd 0 inp inm outp outm vcm ib ota

.control
op

* An output common mode off VCM means the CMFB lost its operating point.
let cm_error = (v(outp) + v(outm))/2 - v(vcm)
if abs(cm_error) < 0.05
  let offset_mv = 1e3*(v(inp) - v(inm))
  echo "offset_mv = $&offset_mv"
else
  echo "error: output common mode off by $&cm_error V"
end
.endc

.end
