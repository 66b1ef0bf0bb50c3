# Mismatch split by mm_ok gave unrelated samples

To split the offset among device groups, mismatch was turned off (`mm_ok=0`) on every instance outside one group and the offset search was repeated with the same seeds. The group sigmas did not add up to the sigma of the full samples, and a check of the draws showed why: with `mm_ok=0` set on the other instances, the `delvto` drawn for the input pair of the same seed changed from 0.49 mV to 1.35 mV. Switching instances off changes the draws of the ones left on, so samples of different splits are unrelated. The shares of each device in the offset are taken instead from deterministic gate shifts of 5 mV at nominal models (see comparator-latch-offset.md). The case was found with offset searches at tt on seeds 101 to 114 and an operating point that printed `delvto` of the pair.
