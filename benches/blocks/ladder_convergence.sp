ladder_convergence: gate-side conductance of one gate ladder at 915 MHz against its segment count

* LADDER AS DRAWN IN THE CORE, 32 KIT SEGMENTS
vdrawn drawn 0 dc 0 ac 1
xdrawn1 drawn drawn1 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn2 drawn1 drawn2 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn3 drawn2 drawn3 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn4 drawn3 drawn4 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn5 drawn4 drawn5 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn6 drawn5 drawn6 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn7 drawn6 drawn7 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn8 drawn7 drawn8 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn9 drawn8 drawn9 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn10 drawn9 drawn10 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn11 drawn10 drawn11 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn12 drawn11 drawn12 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn13 drawn12 drawn13 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn14 drawn13 drawn14 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn15 drawn14 drawn15 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn16 drawn15 drawn16 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn17 drawn16 drawn17 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn18 drawn17 drawn18 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn19 drawn18 drawn19 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn20 drawn19 drawn20 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn21 drawn20 drawn21 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn22 drawn21 drawn22 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn23 drawn22 drawn23 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn24 drawn23 drawn24 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn25 drawn24 drawn25 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn26 drawn25 drawn26 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn27 drawn26 drawn27 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn28 drawn27 drawn28 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn29 drawn28 drawn29 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn30 drawn29 drawn30 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn31 drawn30 drawn31 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xdrawn32 drawn31 0 0 sky130_fd_pr__res_high_po W=0.35 L=17.56

* SAME DRAWN SEGMENTS, EACH SPLIT IN 2 AND IN 4 SECTIONS
* Every kit instance brings its own contact heads and end capacitance, so a finer
* chain of kit instances is a different drawn resistor. The split is made instead with
* sections built from the kit's own resistor and capacitance parameters at this corner.
.param poly_weff = {0.35 - 0.001 + sw_polycd * 2e6 - 0.0672 * (0.69 - 0.35) + 2 * sw_polycd}
.param poly_head = {345.8312 * sw_poly_head_res / (poly_weff + 0.1558)}
.param poly_sheet = {sw_sky130_fd_pr__res_high_po_rs}
.param poly_area_cap = {1.06e-16 * sw_fox_poly_cap}
.model poly_body r tnom=30 tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}

.subckt split2 a b length=1
.param body = {poly_sheet * (length + 0.247) / poly_weff / 2}
.param end = {poly_area_cap * poly_weff * (length + 2.08) / 4}
rhead a s0 {poly_head}
r1 s0 s1 poly_body r={body}
r2 s1 b poly_body r={body}
c0 a 0 {end}
c1 s1 0 {2 * end}
c2 b 0 {end}
.ends split2

.subckt split4 a b length=1
.param body = {poly_sheet * (length + 0.247) / poly_weff / 4}
.param end = {poly_area_cap * poly_weff * (length + 2.08) / 8}
rhead a s0 {poly_head}
r1 s0 s1 poly_body r={body}
r2 s1 s2 poly_body r={body}
r3 s2 s3 poly_body r={body}
r4 s3 b poly_body r={body}
c0 a 0 {end}
c1 s1 0 {2 * end}
c2 s2 0 {2 * end}
c3 s3 0 {2 * end}
c4 b 0 {end}
.ends split4

.subckt split1 a b length=1
.param body = {poly_sheet * (length + 0.247) / poly_weff}
.param end = {poly_area_cap * poly_weff * (length + 2.08) / 2}
rhead a s0 {poly_head}
r1 s0 b poly_body r={body}
c0 a 0 {end}
c1 b 0 {end}
.ends split1

vsplit1 split_one 0 dc 0 ac 1
xsplit_one1 split_one split_one1 split1 length=17.56
xsplit_one2 split_one1 split_one2 split1 length=17.56
xsplit_one3 split_one2 split_one3 split1 length=17.56
xsplit_one4 split_one3 split_one4 split1 length=17.56
xsplit_one5 split_one4 split_one5 split1 length=17.56
xsplit_one6 split_one5 split_one6 split1 length=17.56
xsplit_one7 split_one6 split_one7 split1 length=17.56
xsplit_one8 split_one7 split_one8 split1 length=17.56
xsplit_one9 split_one8 split_one9 split1 length=17.56
xsplit_one10 split_one9 split_one10 split1 length=17.56
xsplit_one11 split_one10 split_one11 split1 length=17.56
xsplit_one12 split_one11 split_one12 split1 length=17.56
xsplit_one13 split_one12 split_one13 split1 length=17.56
xsplit_one14 split_one13 split_one14 split1 length=17.56
xsplit_one15 split_one14 split_one15 split1 length=17.56
xsplit_one16 split_one15 split_one16 split1 length=17.56
xsplit_one17 split_one16 split_one17 split1 length=17.56
xsplit_one18 split_one17 split_one18 split1 length=17.56
xsplit_one19 split_one18 split_one19 split1 length=17.56
xsplit_one20 split_one19 split_one20 split1 length=17.56
xsplit_one21 split_one20 split_one21 split1 length=17.56
xsplit_one22 split_one21 split_one22 split1 length=17.56
xsplit_one23 split_one22 split_one23 split1 length=17.56
xsplit_one24 split_one23 split_one24 split1 length=17.56
xsplit_one25 split_one24 split_one25 split1 length=17.56
xsplit_one26 split_one25 split_one26 split1 length=17.56
xsplit_one27 split_one26 split_one27 split1 length=17.56
xsplit_one28 split_one27 split_one28 split1 length=17.56
xsplit_one29 split_one28 split_one29 split1 length=17.56
xsplit_one30 split_one29 split_one30 split1 length=17.56
xsplit_one31 split_one30 split_one31 split1 length=17.56
xsplit_one32 split_one31 0 split1 length=17.56
vsplit2 split_two 0 dc 0 ac 1
xsplit_two1 split_two split_two1 split2 length=17.56
xsplit_two2 split_two1 split_two2 split2 length=17.56
xsplit_two3 split_two2 split_two3 split2 length=17.56
xsplit_two4 split_two3 split_two4 split2 length=17.56
xsplit_two5 split_two4 split_two5 split2 length=17.56
xsplit_two6 split_two5 split_two6 split2 length=17.56
xsplit_two7 split_two6 split_two7 split2 length=17.56
xsplit_two8 split_two7 split_two8 split2 length=17.56
xsplit_two9 split_two8 split_two9 split2 length=17.56
xsplit_two10 split_two9 split_two10 split2 length=17.56
xsplit_two11 split_two10 split_two11 split2 length=17.56
xsplit_two12 split_two11 split_two12 split2 length=17.56
xsplit_two13 split_two12 split_two13 split2 length=17.56
xsplit_two14 split_two13 split_two14 split2 length=17.56
xsplit_two15 split_two14 split_two15 split2 length=17.56
xsplit_two16 split_two15 split_two16 split2 length=17.56
xsplit_two17 split_two16 split_two17 split2 length=17.56
xsplit_two18 split_two17 split_two18 split2 length=17.56
xsplit_two19 split_two18 split_two19 split2 length=17.56
xsplit_two20 split_two19 split_two20 split2 length=17.56
xsplit_two21 split_two20 split_two21 split2 length=17.56
xsplit_two22 split_two21 split_two22 split2 length=17.56
xsplit_two23 split_two22 split_two23 split2 length=17.56
xsplit_two24 split_two23 split_two24 split2 length=17.56
xsplit_two25 split_two24 split_two25 split2 length=17.56
xsplit_two26 split_two25 split_two26 split2 length=17.56
xsplit_two27 split_two26 split_two27 split2 length=17.56
xsplit_two28 split_two27 split_two28 split2 length=17.56
xsplit_two29 split_two28 split_two29 split2 length=17.56
xsplit_two30 split_two29 split_two30 split2 length=17.56
xsplit_two31 split_two30 split_two31 split2 length=17.56
xsplit_two32 split_two31 0 split2 length=17.56
vsplit4 split_four 0 dc 0 ac 1
xsplit_four1 split_four split_four1 split4 length=17.56
xsplit_four2 split_four1 split_four2 split4 length=17.56
xsplit_four3 split_four2 split_four3 split4 length=17.56
xsplit_four4 split_four3 split_four4 split4 length=17.56
xsplit_four5 split_four4 split_four5 split4 length=17.56
xsplit_four6 split_four5 split_four6 split4 length=17.56
xsplit_four7 split_four6 split_four7 split4 length=17.56
xsplit_four8 split_four7 split_four8 split4 length=17.56
xsplit_four9 split_four8 split_four9 split4 length=17.56
xsplit_four10 split_four9 split_four10 split4 length=17.56
xsplit_four11 split_four10 split_four11 split4 length=17.56
xsplit_four12 split_four11 split_four12 split4 length=17.56
xsplit_four13 split_four12 split_four13 split4 length=17.56
xsplit_four14 split_four13 split_four14 split4 length=17.56
xsplit_four15 split_four14 split_four15 split4 length=17.56
xsplit_four16 split_four15 split_four16 split4 length=17.56
xsplit_four17 split_four16 split_four17 split4 length=17.56
xsplit_four18 split_four17 split_four18 split4 length=17.56
xsplit_four19 split_four18 split_four19 split4 length=17.56
xsplit_four20 split_four19 split_four20 split4 length=17.56
xsplit_four21 split_four20 split_four21 split4 length=17.56
xsplit_four22 split_four21 split_four22 split4 length=17.56
xsplit_four23 split_four22 split_four23 split4 length=17.56
xsplit_four24 split_four23 split_four24 split4 length=17.56
xsplit_four25 split_four24 split_four25 split4 length=17.56
xsplit_four26 split_four25 split_four26 split4 length=17.56
xsplit_four27 split_four26 split_four27 split4 length=17.56
xsplit_four28 split_four27 split_four28 split4 length=17.56
xsplit_four29 split_four28 split_four29 split4 length=17.56
xsplit_four30 split_four29 split_four30 split4 length=17.56
xsplit_four31 split_four30 split_four31 split4 length=17.56
xsplit_four32 split_four31 0 split4 length=17.56

* KIT CHAINS OF 2N AND 4N INSTANCES AT THE SAME DRAWN 590 K
vkit64 kit_double 0 dc 0 ac 1
xkit_double1 kit_double kit_double1 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double2 kit_double1 kit_double2 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double3 kit_double2 kit_double3 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double4 kit_double3 kit_double4 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double5 kit_double4 kit_double5 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double6 kit_double5 kit_double6 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double7 kit_double6 kit_double7 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double8 kit_double7 kit_double8 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double9 kit_double8 kit_double9 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double10 kit_double9 kit_double10 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double11 kit_double10 kit_double11 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double12 kit_double11 kit_double12 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double13 kit_double12 kit_double13 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double14 kit_double13 kit_double14 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double15 kit_double14 kit_double15 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double16 kit_double15 kit_double16 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double17 kit_double16 kit_double17 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double18 kit_double17 kit_double18 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double19 kit_double18 kit_double19 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double20 kit_double19 kit_double20 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double21 kit_double20 kit_double21 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double22 kit_double21 kit_double22 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double23 kit_double22 kit_double23 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double24 kit_double23 kit_double24 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double25 kit_double24 kit_double25 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double26 kit_double25 kit_double26 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double27 kit_double26 kit_double27 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double28 kit_double27 kit_double28 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double29 kit_double28 kit_double29 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double30 kit_double29 kit_double30 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double31 kit_double30 kit_double31 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double32 kit_double31 kit_double32 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double33 kit_double32 kit_double33 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double34 kit_double33 kit_double34 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double35 kit_double34 kit_double35 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double36 kit_double35 kit_double36 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double37 kit_double36 kit_double37 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double38 kit_double37 kit_double38 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double39 kit_double38 kit_double39 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double40 kit_double39 kit_double40 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double41 kit_double40 kit_double41 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double42 kit_double41 kit_double42 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double43 kit_double42 kit_double43 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double44 kit_double43 kit_double44 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double45 kit_double44 kit_double45 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double46 kit_double45 kit_double46 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double47 kit_double46 kit_double47 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double48 kit_double47 kit_double48 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double49 kit_double48 kit_double49 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double50 kit_double49 kit_double50 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double51 kit_double50 kit_double51 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double52 kit_double51 kit_double52 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double53 kit_double52 kit_double53 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double54 kit_double53 kit_double54 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double55 kit_double54 kit_double55 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double56 kit_double55 kit_double56 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double57 kit_double56 kit_double57 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double58 kit_double57 kit_double58 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double59 kit_double58 kit_double59 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double60 kit_double59 kit_double60 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double61 kit_double60 kit_double61 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double62 kit_double61 kit_double62 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double63 kit_double62 kit_double63 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
xkit_double64 kit_double63 0 0 sky130_fd_pr__res_high_po W=0.35 L=8.297
vkit128 kit_quad 0 dc 0 ac 1
xkit_quad1 kit_quad kit_quad1 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad2 kit_quad1 kit_quad2 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad3 kit_quad2 kit_quad3 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad4 kit_quad3 kit_quad4 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad5 kit_quad4 kit_quad5 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad6 kit_quad5 kit_quad6 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad7 kit_quad6 kit_quad7 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad8 kit_quad7 kit_quad8 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad9 kit_quad8 kit_quad9 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad10 kit_quad9 kit_quad10 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad11 kit_quad10 kit_quad11 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad12 kit_quad11 kit_quad12 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad13 kit_quad12 kit_quad13 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad14 kit_quad13 kit_quad14 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad15 kit_quad14 kit_quad15 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad16 kit_quad15 kit_quad16 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad17 kit_quad16 kit_quad17 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad18 kit_quad17 kit_quad18 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad19 kit_quad18 kit_quad19 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad20 kit_quad19 kit_quad20 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad21 kit_quad20 kit_quad21 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad22 kit_quad21 kit_quad22 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad23 kit_quad22 kit_quad23 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad24 kit_quad23 kit_quad24 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad25 kit_quad24 kit_quad25 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad26 kit_quad25 kit_quad26 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad27 kit_quad26 kit_quad27 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad28 kit_quad27 kit_quad28 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad29 kit_quad28 kit_quad29 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad30 kit_quad29 kit_quad30 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad31 kit_quad30 kit_quad31 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad32 kit_quad31 kit_quad32 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad33 kit_quad32 kit_quad33 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad34 kit_quad33 kit_quad34 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad35 kit_quad34 kit_quad35 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad36 kit_quad35 kit_quad36 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad37 kit_quad36 kit_quad37 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad38 kit_quad37 kit_quad38 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad39 kit_quad38 kit_quad39 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad40 kit_quad39 kit_quad40 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad41 kit_quad40 kit_quad41 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad42 kit_quad41 kit_quad42 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad43 kit_quad42 kit_quad43 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad44 kit_quad43 kit_quad44 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad45 kit_quad44 kit_quad45 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad46 kit_quad45 kit_quad46 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad47 kit_quad46 kit_quad47 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad48 kit_quad47 kit_quad48 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad49 kit_quad48 kit_quad49 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad50 kit_quad49 kit_quad50 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad51 kit_quad50 kit_quad51 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad52 kit_quad51 kit_quad52 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad53 kit_quad52 kit_quad53 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad54 kit_quad53 kit_quad54 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad55 kit_quad54 kit_quad55 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad56 kit_quad55 kit_quad56 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad57 kit_quad56 kit_quad57 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad58 kit_quad57 kit_quad58 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad59 kit_quad58 kit_quad59 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad60 kit_quad59 kit_quad60 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad61 kit_quad60 kit_quad61 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad62 kit_quad61 kit_quad62 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad63 kit_quad62 kit_quad63 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad64 kit_quad63 kit_quad64 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad65 kit_quad64 kit_quad65 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad66 kit_quad65 kit_quad66 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad67 kit_quad66 kit_quad67 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad68 kit_quad67 kit_quad68 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad69 kit_quad68 kit_quad69 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad70 kit_quad69 kit_quad70 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad71 kit_quad70 kit_quad71 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad72 kit_quad71 kit_quad72 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad73 kit_quad72 kit_quad73 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad74 kit_quad73 kit_quad74 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad75 kit_quad74 kit_quad75 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad76 kit_quad75 kit_quad76 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad77 kit_quad76 kit_quad77 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad78 kit_quad77 kit_quad78 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad79 kit_quad78 kit_quad79 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad80 kit_quad79 kit_quad80 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad81 kit_quad80 kit_quad81 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad82 kit_quad81 kit_quad82 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad83 kit_quad82 kit_quad83 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad84 kit_quad83 kit_quad84 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad85 kit_quad84 kit_quad85 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad86 kit_quad85 kit_quad86 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad87 kit_quad86 kit_quad87 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad88 kit_quad87 kit_quad88 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad89 kit_quad88 kit_quad89 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad90 kit_quad89 kit_quad90 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad91 kit_quad90 kit_quad91 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad92 kit_quad91 kit_quad92 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad93 kit_quad92 kit_quad93 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad94 kit_quad93 kit_quad94 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad95 kit_quad94 kit_quad95 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad96 kit_quad95 kit_quad96 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad97 kit_quad96 kit_quad97 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad98 kit_quad97 kit_quad98 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad99 kit_quad98 kit_quad99 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad100 kit_quad99 kit_quad100 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad101 kit_quad100 kit_quad101 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad102 kit_quad101 kit_quad102 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad103 kit_quad102 kit_quad103 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad104 kit_quad103 kit_quad104 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad105 kit_quad104 kit_quad105 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad106 kit_quad105 kit_quad106 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad107 kit_quad106 kit_quad107 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad108 kit_quad107 kit_quad108 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad109 kit_quad108 kit_quad109 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad110 kit_quad109 kit_quad110 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad111 kit_quad110 kit_quad111 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad112 kit_quad111 kit_quad112 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad113 kit_quad112 kit_quad113 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad114 kit_quad113 kit_quad114 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad115 kit_quad114 kit_quad115 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad116 kit_quad115 kit_quad116 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad117 kit_quad116 kit_quad117 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad118 kit_quad117 kit_quad118 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad119 kit_quad118 kit_quad119 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad120 kit_quad119 kit_quad120 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad121 kit_quad120 kit_quad121 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad122 kit_quad121 kit_quad122 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad123 kit_quad122 kit_quad123 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad124 kit_quad123 kit_quad124 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad125 kit_quad124 kit_quad125 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad126 kit_quad125 kit_quad126 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad127 kit_quad126 kit_quad127 0 sky130_fd_pr__res_high_po W=0.35 L=3.664
xkit_quad128 kit_quad127 0 0 sky130_fd_pr__res_high_po W=0.35 L=3.664

.control
set num_threads=1
ac lin 1 1 1
let drawn_dc_kohm = -1e-3 / real(i(vdrawn))
let split_one_dc_kohm = -1e-3 / real(i(vsplit1))
let kit_double_dc_kohm = -1e-3 / real(i(vkit64))
let kit_quad_dc_kohm = -1e-3 / real(i(vkit128))
print drawn_dc_kohm split_one_dc_kohm kit_double_dc_kohm kit_quad_dc_kohm

ac lin 1 915meg 915meg
let g_n_us = -1e6 * real(i(vdrawn))
let g_n_model_us = -1e6 * real(i(vsplit1))
let g_2n_us = -1e6 * real(i(vsplit2))
let g_4n_us = -1e6 * real(i(vsplit4))
let change_2n_pct = 100 * (g_2n_us / g_n_us - 1)
let change_4n_pct = 100 * (g_4n_us / g_2n_us - 1)
let kit_2n_us = -1e6 * real(i(vkit64))
let kit_4n_us = -1e6 * real(i(vkit128))
let kit_change_2n_pct = 100 * (kit_2n_us / g_n_us - 1)
let kit_change_4n_pct = 100 * (kit_4n_us / kit_2n_us - 1)
let ladder_side_r_kohm = 1e3 / g_n_us
let ladder_diff_r_kohm = 2e3 / g_n_us
print g_n_us g_n_model_us g_2n_us g_4n_us change_2n_pct change_4n_pct
print kit_2n_us kit_4n_us kit_change_2n_pct kit_change_4n_pct
print ladder_side_r_kohm ladder_diff_r_kohm
.endc
.end
