# Follower compression fit at ss_cold

## What failed
With the LNA of 45 CS fingers, the model bench stopped at ss_cold with "the follower's gain rises with the drive, which a tanh cannot follow", so model_gain and model_own_gain had no figure there and `signoff run signoff/wurx.toml` ended with an error (`.ci/run` on commit cf18de3).

## Cause
The follower's gain at 0.2 V of drive was 0.03 % above that at 0.1 V (2.7312 against 2.7304 mS on out_cg), the flat start of its curve at the reading's resolution, and the fit refused any rise at all.

## Fix
The fit takes a gain step of under 0.1 % with the drive as flat, and still refuses a larger rise, with a test of each. The fitted compression current at ss_cold is 1.76 mA on out_cg, and the model's gain agrees with the transistors within 0.47 dB at every corner (`.ci/run` on commit a6e6f4c).
