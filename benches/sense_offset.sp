Jervale sense amplifier input offset on the column's own read bitline, trip point by bisection

* supply and reference, VREF decoupled as in the macro
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 5k  $ the pin table's largest VREF source impedance
Cvref VREF 0 130f

* RBL source, stepped by the search below
* The keeper sources a few uA into RBL through Rrbl, so the trip point is taken
* as v(RBL) and v(VREF) sampled just before SAE rises, never as the source value.
Vrbl rbl_src 0 {vref_ratio*vdd}
Rrbl rbl_src RBL 1k

* precharge off and every wordline low, so RBL follows its source
Vpchb pchb_src 0 {vdd}
Rpchb pchb_src PCHB 1k
Vlow low_src 0 0
Rlow low_src LOW 1k
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k

* enable through a real edge
Vsae sae_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)
Rsae sae_src SAE 1k

Xcol LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ WBL WBLB RBL PCHB SAE VREF Q VDD 0 jervale_column
Cq Q 0 10f
.control
save v(xcol.xsense.outl) v(xcol.xsense.outr) v(rbl) v(vref) v(vref_src)

* every search vector is made before the first analysis so that it lives in
* the const plot and survives each new tran plot
let vref_level = 0
let low = -0.2
let high = 0.2
let limit = 0
let step = 0
let ok = 1
let steps = 12
let dv = 0
let vrbl = 0
let n = 0
let split = 0
let seen = 0
let seen_low = 0
let seen_high = 0
let offset_mv = 0

op
let vref_level = v(vref_src)
let limit = 0.5*vref_level/0.8
destroy all

* both ends first, then bisection, OUTL falls when RBL reads above VREF
while step < steps + 2
  if step = 0
    let dv = low
  end
  if step = 1
    let dv = high
  end
  if step > 1
    let dv = (low + high)/2
  end
  let vrbl = vref_level + dv
  alter vrbl dc = $&vrbl
  tran 10p 3n
  meas tran rbl_before find v(rbl) at=0.95n
  meas tran vref_before find v(vref) at=0.95n
  let seen = rbl_before - vref_before
  let n = length(v(xcol.xsense.outl)) - 1
  let split = v(xcol.xsense.outr)[n] - v(xcol.xsense.outl)[n]
  if step < 2
    if abs(split) < limit
      echo "sense_offset: no decision at $&dv V"
      let ok = 0
      break
    end
  end
  if step = 0
    if split > 0
      echo "sense_offset: RBL below VREF read as high"
      let ok = 0
      break
    end
    let seen_low = seen
  end
  if step = 1
    if split < 0
      echo "sense_offset: RBL above VREF read as low"
      let ok = 0
      break
    end
    let seen_high = seen
  end
  if step > 1
    if split > 0
      let high = dv
      let seen_high = seen
    else
      let low = dv
      let seen_low = seen
    end
  end
  destroy all
  let step = step + 1
end

if ok = 1
  let offset_mv = 1000*(seen_low + seen_high)/2
  echo "offset_mv = $&offset_mv"
else
  quit 1
end
.endc
.end
