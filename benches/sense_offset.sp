Jervale sense amplifier input offset, trip point by bisection

* supply and reference, VREF decoupled as in the macro
Vdd VDD 0 {vdd}
.param vref_ratio=0.8
Vref vref_src 0 {vref_ratio*vdd}
Rvref vref_src VREF 10k
Cvref VREF 0 130f

* RBL source, stepped by the search below
Vrbl rbl_src 0 {vref_ratio*vdd}
Rrbl rbl_src RBL 1k
Crbl RBL 0 20f  $ column load: 10 fF wire and 17 cell drains

* enable through a real edge
Vsae sae_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)
Rsae sae_src SAE 1k

Xsense RBL VREF SAE Q VDD 0 jervale_sense
Cq Q 0 10f

.control
save v(xsense.outl) v(xsense.outr) v(vref_src)

* every search vector is made before the first analysis so that it lives in
* the const plot and survives each new tran plot
let vref = 0
let low = -0.2
let high = 0.2
let limit = 0
let step = 0
let ok = 1
let steps = 16
let dv = 0
let vrbl = 0
let n = 0
let split = 0
let offset_mv = 0

op
let vref = v(vref_src)
let limit = 0.5*vref/0.8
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
  let vrbl = vref + dv
  alter vrbl dc = $&vrbl
  tran 5p 3n
  let n = length(v(xsense.outl)) - 1
  let split = v(xsense.outr)[n] - v(xsense.outl)[n]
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
  end
  if step = 1
    if split < 0
      echo "sense_offset: RBL above VREF read as low"
      let ok = 0
      break
    end
  end
  if step > 1
    if split > 0
      let high = dv
    else
      let low = dv
    end
  end
  destroy all
  let step = step + 1
end

if ok = 1
  let offset_mv = 1000*(low + high)/2
  echo "offset_mv = $&offset_mv"
else
  quit 1
end
.endc
.end
