# Kit model facts that changed sizes

- pfet_01v8_lvt has no model below L = 0.35 um: every lvt pfet here is at least 0.35 um long
  (the transmission gates' pfets, the comparator's tail and input pair).
- `m=` on a kit device instance multiplies the subcircuit, but the subcircuit's `mult` enters
  only the mismatch term, not the current: wide devices use `w` with `nf`, never `m`.
- The matching constant of pfet_01v8_lvt is 10.89 mV um per device (the pair's sigma is sqrt(2)
  times that over sqrt(W L)); nfet_01v8 3.36 mV um. A minimum nfet_01v8 (0.42/0.15) thus has
  13 mV of threshold sigma: enough, in the comparator's dp/dn reset switches, to dominate the
  offset (docs/notes/cmp_offset.md).
