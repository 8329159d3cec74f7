# Library sweep: primitive and parameters of each instance

set sweep {
    inverter     {wn 0.3 wp 0.3 l 0.13 fingers 1}
    inverter     {wn 0.31 wp 0.65 l 0.135 fingers 3}
    inverter     {wn 1.0 wp 2.0 l 0.2 fingers 4}
    inverter     {wn 2.0 wp 4.0 l 0.13 fingers 1}
    inverter     {wn 0.6 wp 1.2 l 0.13 fingers 2 height 8.0}
    tgate        {wn 0.3 wp 0.3 l 0.13}
    tgate        {wn 1.5 wp 3.0 l 0.15}
    tgate        {wn 0.72 wp 1.2 l 0.13 height 7.0}
    nand2        {wn 0.3 wp 0.3 l 0.13}
    nand2        {wn 1.2 wp 1.2 l 0.2}
    nand2        {wn 0.6 wp 0.6 l 0.135 height 6.0}
    pulldown     {wn 0.3 l 0.13}
    pulldown     {wn 1.0 l 0.2 height 6.5}
    matched_pair {type n w 0.3 l 0.13 fingers 2 dummies 1}
    matched_pair {type n w 0.5 l 0.2 fingers 4 dummies 2}
    matched_pair {type p w 1.0 l 0.13 fingers 4 dummies 1}
    ringed       {type n w 2.0 l 0.13 ring 0.5}
    ringed       {type p w 1.0 l 0.2 ring 0.3}
}
