# fieldpotential-amp (test case)

```
 inp --||C1--[ stage 1 ]--[ lpf ]--||C1b--[ stage 2 ]-- outp
 inn --||C1--[         ]--[     ]--||C1b--[         ]-- outn
```
