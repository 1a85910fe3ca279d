# bbpd: 34 ps offset from the clock load

The first phase detector flipped at a skew of +34 ps at typical, so `fb` could arrive 34 ps after `fe` and still read as early. The sampler and a negative-edge TSPC retiming flop both hung on `clk`, and the retiming flop's 2 um clock stacks made `clk` about three times as heavy as `d`. With identical drivers, `clk` crossed the switching points of the sampler later than `d` did. Widening the sampler's evaluation stack alone moved the offset only to 18 ps.

The retiming flop is now a static positive-edge flop clocked by a small inverter inside `nx_pd_sample`, and `d` carries dummy gates (2 um p, 3 um n) that give it the same load as `clk`. The evaluation stack of the sampler is 2 um, so `y` decides before a late `d` can pull `x` down. The offset is now 1.05 ps at typical, 0.51 ps at slow and 1.29 ps at fast (bbpd bench of the `.ci/run` of 5a056c2, schematic), and because the balance is made of matched gate loads rather than a timing trim, it tracks the corners.
