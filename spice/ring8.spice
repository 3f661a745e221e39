* ring8: eight dcells, main input from stage k-1, auxiliary from stage k-3

.subckt ring8 ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ vbm vba vbl vdd vss

* the ring closes through one crossover, so every path that wraps from stage 6, 7 or 8
* back to stage 1, 2 or 3 enters with p and n swapped
x1 ph8n ph8p ph6n ph6p ph1p ph1n vbm vba vbl vdd vss dcell
x2 ph1p ph1n ph7n ph7p ph2p ph2n vbm vba vbl vdd vss dcell
x3 ph2p ph2n ph8n ph8p ph3p ph3n vbm vba vbl vdd vss dcell
x4 ph3p ph3n ph1p ph1n ph4p ph4n vbm vba vbl vdd vss dcell
x5 ph4p ph4n ph2p ph2n ph5p ph5n vbm vba vbl vdd vss dcell
x6 ph5p ph5n ph3p ph3n ph6p ph6n vbm vba vbl vdd vss dcell
x7 ph6p ph6n ph4p ph4n ph7p ph7n vbm vba vbl vdd vss dcell
x8 ph7p ph7n ph5p ph5n ph8p ph8n vbm vba vbl vdd vss dcell

.ends ring8
