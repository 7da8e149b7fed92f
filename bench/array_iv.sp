Switch array full-on current

* SUPPLY
vsup sup 0 {vdd}
vsense sup vin_feed 0
rfeed vin_feed vin 0.5

* ENABLES
* Every unit and the proportional cell on, each pin through its own 100 ohm.
ren0 sup en0 100
ren1 sup en1 100
ren2 sup en2 100
ren3 sup en3 100
ren4 sup en4 100
ren5 sup en5 100
ren6 sup en6 100
ren7 sup en7 100
ren8 sup en8 100
ren9 sup en9 100
ren10 sup en10 100
ren11 sup en11 100
ren12 sup en12 100
ren13 sup en13 100
ren14 sup en14 100
ren15 sup en15 100
ren16 sup en16 100
ren17 sup en17 100
ren18 sup en18 100
ren19 sup en19 100
ren20 sup en20 100
ren21 sup en21 100
ren22 sup en22 100
ren23 sup en23 100
ren24 sup en24 100
ren25 sup en25 100
ren26 sup en26 100
ren27 sup en27 100
ren28 sup en28 100
ren29 sup en29 100
ren30 sup en30 100
ren31 sup en31 100
ren32 sup en32 100
ren33 sup en33 100
ren34 sup en34 100
ren35 sup en35 100
ren36 sup en36 100
ren37 sup en37 100
ren38 sup en38 100
ren39 sup en39 100
ren40 sup en40 100
ren41 sup en41 100
ren42 sup en42 100
ren43 sup en43 100
ren44 sup en44 100
ren45 sup en45 100
ren46 sup en46 100
ren47 sup en47 100
ren48 sup en48 100
ren49 sup en49 100
ren50 sup en50 100
ren51 sup en51 100
ren52 sup en52 100
ren53 sup en53 100
ren54 sup en54 100
ren55 sup en55 100
ren56 sup en56 100
ren57 sup en57 100
ren58 sup en58 100
ren59 sup en59 100
ren60 sup en60 100
ren61 sup en61 100
ren62 sup en62 100
ren63 sup en63 100
rpen sup pen 100

* ARRAY
xarray vin 0 vout
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39
+ en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55
+ en56 en57 en58 en59 en60 en61 en62 en63
+ pen ldo_array

* OUTPUT HELD AT 0.70 V
vout vout 0 0.70

.control
set num_threads=1

let full_on_ua = -1
op
let full_on_ua = i(vout)*1e6
if full_on_ua > 0
  echo full_on_ua = $&full_on_ua
end
.endc
.end
