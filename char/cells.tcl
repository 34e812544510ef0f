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
