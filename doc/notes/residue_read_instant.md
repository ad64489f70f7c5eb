# Residue read after the edge that ends hold

The benches read each residue 0.5 ns before ready falls. At tt, ready falls about 0.57 ns after the clock edge that ends hold, so the residue is read about 70 ps after that edge, when the next track has begun in the sequencer but S1 and S2 are still open. At ff_hot ready is faster and the read falls 60 ps before the edge.

## Failure

The model bench at tt gave G 1.86649 and a3 0.000275 in its whole run on the working tree that was then committed as a40c11a, and G 1.86667 and a3 0.000080 in the characterisation of `make model-fault` on the tree of commit 27580b4, which stops after the fold. Every DC residue was the same to a microvolt. Only the second fold conversion differed, 631.877 mV against 631.979 mV. The two records agree to a microvolt 1 ns before the read and part by 0.1 mV at it. In the whole run of a40c11a the sine starts at the clock edge that ends that conversion's hold, falling, and in the characterisation the input stays at 0. The whole run of commit 27580b4 in CI, whose sine starts rising (the model deck's sine now has the testbench's sign), read 631.979 mV, as the characterisation did, with 3.3 mV of input at the read. So the residue read 70 ps after the edge can move by 0.1 mV with what follows the edge, and 0.05 mV of S with it. The mechanism was not found. All runs were on the extracted core.

## Status

Not mended. The model and the transistor record of one run share the fold, so the model's agreement is judged on the same S. The sfdr bench has the same order of fold and sine. A read instant set from the clock edge that ends hold (for example 0.5 ns before it) would take the edge out of every residue. That changes every stage bench's figures, and must be run at every corner before it lands.
