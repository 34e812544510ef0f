# Cells of sown-ring

# Ring stage
# A drives the NMOS next to Y, so A to Y is the faster arc
cell sr_ring_stage_1 {
    area 7.2576
    supplies {VDD 1 VSS 0}
    inputs {A EN}
    outputs {Y}
    function {Y "!(A&EN)"}
    arcs {
        {from A to Y sense negative_unate side {EN 1}}
        {from EN to Y sense negative_unate side {A 1}}
    }
}

# Arbiter
# The first request to rise takes its grant and holds it until that
# request falls. An arc of one edge starts with its input high and
# holding the grant, raises the side input, then lets the input fall.
# Start the latch with A holding, so that both requests high at a DC
# point find a decided latch and not its balance.
cell sr_arbiter_1 {
    area 29.0304
    supplies {VDD 1 VSS 0}
    inputs {REQ_A REQ_B}
    outputs {GNT_A GNT_B}
    state {
        nodes {A_HOLDS B_HOLDS}
        table {
            {L L : - - : L L}
            {H L : - - : H L}
            {L H : - - : L H}
            {H H : H L : H L}
            {H H : L H : L H}
            {H H : L L : X X}
        }
        start {GRANT_A_B 0 GRANT_B_B 1}
    }
    function {GNT_A A_HOLDS GNT_B B_HOLDS}
    arcs {
        {from REQ_A to GNT_A sense positive_unate side {REQ_B 0}}
        {from REQ_B to GNT_B sense positive_unate side {REQ_A 0}}
        {from REQ_A to GNT_A sense positive_unate side {REQ_B 1} edges fall}
        {from REQ_A to GNT_B sense negative_unate side {REQ_B 1} edges fall}
        {from REQ_B to GNT_B sense positive_unate side {REQ_A 1} edges fall}
        {from REQ_B to GNT_A sense negative_unate side {REQ_A 1} edges fall}
    }
}
