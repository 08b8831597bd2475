ENA rising through an RC edge of 100 us from standby

.param tau=100u falling=0
.include ena_edge.inc
