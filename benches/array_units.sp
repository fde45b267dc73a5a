Ourif extracted cdac_array: node capacitances and coupling between CDAC A and B

* PORTS
* Every port sits on a source, so each AC run drives some nodes and reads the
* charge that reaches the others.
Vta ta 0 dc {vref} ac 0
Vtb tb 0 dc {vref} ac 0
Vchb chb 0 dc {vcm} ac 0
Vref reference 0 dc {vref} ac 0
Vas0 as0 0 dc {vcm} ac 0
Vas1 as1 0 dc {vcm} ac 0
Vas2 as2 0 dc {vcm} ac 0
Vas3 as3 0 dc {vcm} ac 0
Vas4 as4 0 dc {vcm} ac 0
Vas5 as5 0 dc {vcm} ac 0
Vas6 as6 0 dc {vcm} ac 0
Vas7 as7 0 dc {vcm} ac 0
Vas8 as8 0 dc {vcm} ac 0
Vas9 as9 0 dc {vcm} ac 0
Vas10 as10 0 dc {vcm} ac 0
Vas11 as11 0 dc {vcm} ac 0
Vas12 as12 0 dc {vcm} ac 0
Vas13a as13a 0 dc {vcm} ac 0
Vas13b as13b 0 dc {vcm} ac 0
Vas13c as13c 0 dc {vcm} ac 0
Vas14 as14 0 dc {vcm} ac 0
Vas15a as15a 0 dc {vcm} ac 0
Vas15b as15b 0 dc {vcm} ac 0
Vas15c as15c 0 dc {vcm} ac 0
Vbs0 bs0 0 dc {vcm} ac 0
Vbs1 bs1 0 dc {vcm} ac 0
Vbs2 bs2 0 dc {vcm} ac 0
Vbs3 bs3 0 dc {vcm} ac 0
Vbs4 bs4 0 dc {vcm} ac 0
Vbs5 bs5 0 dc {vcm} ac 0
Vbs6 bs6 0 dc {vcm} ac 0
Vbs7 bs7 0 dc {vcm} ac 0
Vbs8 bs8 0 dc {vcm} ac 0
Vbs9 bs9 0 dc {vcm} ac 0
Vbs10 bs10 0 dc {vcm} ac 0
Vbs11 bs11 0 dc {vcm} ac 0
Vbs12 bs12 0 dc {vcm} ac 0
Vbs13a bs13a 0 dc {vcm} ac 0
Vbs13b bs13b 0 dc {vcm} ac 0
Vbs13c bs13c 0 dc {vcm} ac 0
Vbs14 bs14 0 dc {vcm} ac 0
Vbs15a bs15a 0 dc {vcm} ac 0
Vbs15b bs15b 0 dc {vcm} ac 0
Vbs15c bs15c 0 dc {vcm} ac 0

* ARRAY
Xarray ta tb chb reference 0
+ as0 as1 as2 as3 as4 as5 as6 as7 as8 as9
+ as10 as11 as12 as13a as13b as13c as14 as15a as15b as15c
+ bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 bs8 bs9
+ bs10 bs11 bs12 bs13a bs13b bs13c bs14 bs15a bs15b bs15c
+ cdac_array

.control
set num_threads=1
op
set worst_pct = 0
set worst_af = 0

* NODES AND COUPLING
* The other CDAC's bottom nodes and top plate all move during its conversion,
* so the coupling of a floating node is summed over all of them.
foreach side 0 1
foreach group 4 2 1
  if $group = 4
    set members = ( s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s14 )
  end
  if $group = 2
    set members = ( s13a s15a )
  end
  if $group = 1
    set members = ( s13b s13c s15b s15c )
  end
  set prefix = a
  if $side = 1
    set prefix = b
  end
  foreach slot $members
    set node = {$prefix}{$slot}
    alter v$node acmag = 1
    ac lin 1 100k 100k
    let total = -imag(i(v$node))/(2*pi*100e3)
    let to_a = imag(i(vas0)+i(vas1)+i(vas2)+i(vas3)+i(vas4)+i(vas5)+i(vas6)+i(vas7)+i(vas8)+i(vas9)+i(vas10)+i(vas11)+i(vas12)+i(vas13a)+i(vas13b)+i(vas13c)+i(vas14)+i(vas15a)+i(vas15b)+i(vas15c)+i(vta))/(2*pi*100e3)
    let to_b = imag(i(vbs0)+i(vbs1)+i(vbs2)+i(vbs3)+i(vbs4)+i(vbs5)+i(vbs6)+i(vbs7)+i(vbs8)+i(vbs9)+i(vbs10)+i(vbs11)+i(vbs12)+i(vbs13a)+i(vbs13b)+i(vbs13c)+i(vbs14)+i(vbs15a)+i(vbs15b)+i(vbs15c)+i(vtb))/(2*pi*100e3)
    alter v$node acmag = 0
    let coupling = (1 - $side)*to_b + $side*to_a
    let node_ff = total*1e15
    let pct = 100*coupling/total
    let unit_af = coupling*1e18/$group
    echo "{$node}_ff = $&node_ff"
    echo "{$node}_coupling_pct = $&pct"
    if pct > $worst_pct
      set worst_pct = "$&pct"
    end
    if unit_af > $worst_af
      set worst_af = "$&unit_af"
    end
  end
end
end
* BANKS AND CH
* The array alone, every other port held: the unit ratios that the model takes.
alter vchb acmag = 1
ac lin 1 100k 100k
alter vchb acmag = 0
let ch = -imag(i(vchb))/(2*pi*100e3)
set ch_total = "$&ch"
let ch_ff = ch*1e15
let ch_unit_ff = ch_ff/32
echo "ch_total_ff = $&ch_ff"
echo "ch_unit_ff = $&ch_unit_ff"
foreach side 0 1
foreach bank 0 1 2 3
  set prefix = a
  if $side = 1
    set prefix = b
  end
  if $bank = 0
    set members = ( s0 s1 s2 s3 )
  end
  if $bank = 1
    set members = ( s4 s5 s6 s7 )
  end
  if $bank = 2
    set members = ( s8 s9 s10 s11 )
  end
  if $bank = 3
    set members = ( s12 s13a s13b s13c s14 s15a s15b s15c )
  end
  foreach slot $members
    alter v{$prefix}{$slot} acmag = 1
  end
  ac lin 1 100k 100k
  let current = 0
  foreach slot $members
    let current = current + i(v{$prefix}{$slot})
    alter v{$prefix}{$slot} acmag = 0
  end
  let bank_ff = -imag(current)/(2*pi*100e3)*1e15
  let bank_unit_ff = bank_ff/16
  let ratio = $ch_total*1e15/bank_ff
  echo "bank_{$prefix}{$bank}_ff = $&bank_ff"
  echo "bank_{$prefix}{$bank}_unit_ff = $&bank_unit_ff"
  echo "ratio_{$prefix}{$bank} = $&ratio"
end
end

echo "coupling_worst_pct = $worst_pct"
echo "coupling_worst_af = $worst_af"
.endc

.end
