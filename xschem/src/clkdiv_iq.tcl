port ck2g_p in
port ck2g_n in
port rst_n in
port i out
port ib out
port q out
port qb out
port VDDQ io
port VSS io
rail VDDQ VSS

# clock chains
# each latch takes both its clocks from one rail, so while the buffered pair
# is high together at a crossing both latches are shut instead of both open
pmos MPnx {S VDDQ G ck2g_n D nx B VDDQ} {W 4 L 0.15}
nmos MNnx {D nx G ck2g_n S VSS B VSS} {W 2 L 0.15}
pmos MPpx {S VDDQ G ck2g_p D px B VDDQ} {W 4 L 0.15}
nmos MNpx {D px G ck2g_p S VSS B VSS} {W 2 L 0.15}
note {MPnx MNnx MPpx MNpx} "the only load on each 2 ghz rail, 6 um of gate"
pmos MPnt {S VDDQ G nx D nt B VDDQ} {W 3 L 0.15}
pmos MPnr {S VDDQ G rst_n D nt B VDDQ} {W 0.42 L 0.15}
nmos MNnt {D nt G nx S nn B VSS} {W 2 L 0.15}
nmos MNnr {D nn G rst_n S VSS B VSS} {W 2 L 0.15}
note {MPnt MPnr MNnt MNnr} "nand that holds the master shut in reset, so no device fights it"
nmos MNng {D nx G rst_n S nb B VSS} {W 2 L 0.15}
pmos MPng {S nx G rst D nb B VDDQ} {W 4 L 0.15}
nmos MNnz {D nb G rst S VSS B VSS} {W 0.42 L 0.15}
note {MNng MPng MNnz} "pass gate about as slow as the nand, so pull-ups and pull-downs open together and i keeps 50 % duty"
pmos MPpt {S VDDQ G px D pt B VDDQ} {W 3 L 0.15}
pmos MPpr {S VDDQ G VDDQ D pt B VDDQ} {W 0.42 L 0.15}
nmos MNpt {D pt G px S pn B VSS} {W 2 L 0.15}
nmos MNpr {D pn G VDDQ S VSS B VSS} {W 2 L 0.15}
nmos MNpg {D px G VDDQ S pb B VSS} {W 2 L 0.15}
pmos MPpg {S px G VSS D pb B VDDQ} {W 4 L 0.15}
nmos MNpz {D pb G VSS S VSS B VSS} {W 0.42 L 0.15}
note {MPpt MPpr MNpt MNpr MNpg MPpg MNpz} "twin of the master's chain with its reset input off, for even i and q"

# reset
pmos MPr {S VDDQ G rst_n D rst B VDDQ} {W 1.3 L 0.15}
nmos MNr {D rst G rst_n S VSS B VSS} {W 0.65 L 0.15}
note {MPr MNr} "static reset, drives 7 um"

# master, open while ck2g_n is low
pmos MPma1 {S VDDQ G sqb D pma B VDDQ} {W 4 L 0.15}
pmos MPma2 {S pma G nt D mqb B VDDQ} {W 4 L 0.15}
nmos MNma2 {D mqb G nb S nma B VSS} {W 1.5 L 0.15}
nmos MNma1 {D nma G sqb S VSS B VSS} {W 1.5 L 0.15}
pmos MPmb1 {S VDDQ G sq D pmb B VDDQ} {W 4 L 0.15}
pmos MPmb2 {S pmb G nt D mq B VDDQ} {W 4 L 0.15}
nmos MNmb2 {D mq G nb S nmb B VSS} {W 1.5 L 0.15}
nmos MNmb1 {D nmb G sq S VSS B VSS} {W 1.5 L 0.15}
pmos MPmc1 {S VDDQ G mq D pmc B VDDQ} {W 1.3 L 0.15}
pmos MPmc2 {S pmc G nb D mqb B VDDQ} {W 1.3 L 0.15}
nmos MNmc2 {D mqb G nt S nmc B VSS} {W 0.65 L 0.15}
nmos MNmc1 {D nmc G mq S VSS B VSS} {W 0.65 L 0.15}
pmos MPmd1 {S VDDQ G mqb D pmd B VDDQ} {W 1.3 L 0.15}
pmos MPmd2 {S pmd G nb D mq B VDDQ} {W 1.3 L 0.15}
nmos MNmd2 {D mq G nt S nmd B VSS} {W 0.65 L 0.15}
nmos MNmd1 {D nmd G mqb S VSS B VSS} {W 0.65 L 0.15}

# slave, open while ck2g_p is low
pmos MPsa1 {S VDDQ G mq D psa B VDDQ} {W 4 L 0.15}
pmos MPsa2 {S psa G pt D sqb B VDDQ} {W 4 L 0.15}
nmos MNsa2 {D sqb G pb S nsa B VSS} {W 1.5 L 0.15}
nmos MNsa1 {D nsa G mq S VSS B VSS} {W 1.5 L 0.15}
pmos MPsb1 {S VDDQ G mqb D psb B VDDQ} {W 4 L 0.15}
pmos MPsb2 {S psb G pt D sq B VDDQ} {W 4 L 0.15}
nmos MNsb2 {D sq G pb S nsb B VSS} {W 1.5 L 0.15}
nmos MNsb1 {D nsb G mqb S VSS B VSS} {W 1.5 L 0.15}
pmos MPsc1 {S VDDQ G sq D psc B VDDQ} {W 1.3 L 0.15}
pmos MPsc2 {S psc G pb D sqb B VDDQ} {W 1.3 L 0.15}
nmos MNsc2 {D sqb G pt S nsc B VSS} {W 0.65 L 0.15}
nmos MNsc1 {D nsc G sq S VSS B VSS} {W 0.65 L 0.15}
pmos MPsd1 {S VDDQ G sqb D psd B VDDQ} {W 1.3 L 0.15}
pmos MPsd2 {S psd G pb D sq B VDDQ} {W 1.3 L 0.15}
nmos MNsd2 {D sq G pt S nsd B VSS} {W 0.65 L 0.15}
nmos MNsd1 {D nsd G sqb S VSS B VSS} {W 0.65 L 0.15}
note {MPma1 MPma2 MPmb1 MPmb2 MPsa1 MPsa2 MPsb1 MPsb2} "stacked, 2.7x nmos for even edges"
note {MNma1 MNma2 MNmb1 MNmb2 MNsa1 MNsa2 MNsb1 MNsb2} "stacked pull-down, settles within the 250 ps window at ss"
note {MPmc1 MPmc2 MNmc1 MNmc2 MPmd1 MPmd2 MNmd1 MNmd2 MPsc1 MPsc2 MNsc1 MNsc2 MPsd1 MPsd2 MNsd1 MNsd2} "keepers, clocked opposite their latch so they never fight it"

# reset devices
nmos MNrmq {D mq G rst S VSS B VSS} {W 2 L 0.15}
nmos MNrsq {D sq G rst S VSS B VSS} {W 2 L 0.15}
note {MNrmq MNrsq} "the master's keeper and the slave then settle the rest, so reset needs no pull-up"

# outputs
pmos MPbi {S VDDQ G mq D bi B VDDQ} {W 1.3 L 0.15}
nmos MNbi {D bi G mq S VSS B VSS} {W 0.65 L 0.15}
pmos MPbib {S VDDQ G mqb D bib B VDDQ} {W 1.3 L 0.15}
nmos MNbib {D bib G mqb S VSS B VSS} {W 0.65 L 0.15}
pmos MPbq {S VDDQ G sq D bq B VDDQ} {W 1.3 L 0.15}
nmos MNbq {D bq G sq S VSS B VSS} {W 0.65 L 0.15}
pmos MPbqb {S VDDQ G sqb D bqb B VDDQ} {W 1.3 L 0.15}
nmos MNbqb {D bqb G sqb S VSS B VSS} {W 0.65 L 0.15}
note {MPbi MNbi MPbib MNbib MPbq MNbq MPbqb MNbqb} "small first stage, keeps the latch nodes light"
pmos MPoi {S VDDQ G bi D i B VDDQ} {W 6.5 L 0.15}
nmos MNoi {D i G bi S VSS B VSS} {W 2 L 0.15}
pmos MPoib {S VDDQ G bib D ib B VDDQ} {W 6.5 L 0.15}
nmos MNoib {D ib G bib S VSS B VSS} {W 2 L 0.15}
pmos MPoq {S VDDQ G bq D q B VDDQ} {W 6.5 L 0.15}
nmos MNoq {D q G bq S VSS B VSS} {W 2 L 0.15}
pmos MPoqb {S VDDQ G bqb D qb B VDDQ} {W 6.5 L 0.15}
nmos MNoqb {D qb G bqb S VSS B VSS} {W 2 L 0.15}
note {MPoi MNoi MPoib MNoib MPoq MNoq MPoqb MNoqb} "3.25x nmos, drive about 35 ff of ser8 and strobe_ser"

wire_cap cw_nx {p nx m VSS} 1f
wire_cap cw_px {p px m VSS} 1f
wire_cap cw_nb {p nb m VSS} 2f
wire_cap cw_nt {p nt m VSS} 2f
wire_cap cw_pb {p pb m VSS} 2f
wire_cap cw_pt {p pt m VSS} 2f
wire_cap cw_mq {p mq m VSS} 2f
wire_cap cw_mqb {p mqb m VSS} 2f
wire_cap cw_sq {p sq m VSS} 2f
wire_cap cw_sqb {p sqb m VSS} 2f
wire_cap cw_bi {p bi m VSS} 1f
wire_cap cw_bib {p bib m VSS} 1f
wire_cap cw_bq {p bq m VSS} 1f
wire_cap cw_bqb {p bqb m VSS} 1f
wire_cap cw_i {p i m VSS} 10f
wire_cap cw_ib {p ib m VSS} 10f
wire_cap cw_q {p q m VSS} 10f
wire_cap cw_qb {p qb m VSS} 10f
note {cw_nx cw_px cw_nb cw_nt cw_pb cw_pt cw_mq cw_mqb cw_sq cw_sqb cw_bi cw_bib cw_bq cw_bqb} "estimated wire on each internal net"
note {cw_i cw_ib cw_q cw_qb} "estimated wire to ser8 and strobe_ser"
