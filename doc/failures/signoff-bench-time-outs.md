# Bench time-outs set too close to the run times

The macro's configuration gave the disable bench a time-out (minutes) of 6 and the steady bench one of 10, a little over their run times.
On a clean-clone `.ci/run` with eight runs sharing the 8 cores, the disable runs took 320 to 339 s against a 6-minute limit, and the steady runs up to 415 s against 10 minutes.
One clean-clone CI run on another machine of the same kind ended `SIGNOFF FAIL` on the spec check, with every figure that its printed part showed equal to the local run's, which ended `SIGNOFF OPEN`.
The part of that output that was kept does not name the failed item; a disable run cut at its 6-minute limit is the one cause that fits both runs, since signoff fails a run that times out.

Fix: each time-out is now at least two and a half times the longest run of its bench over four clean-clone runs with eight runs at once and core.toml beside them (signoff/samdriv.toml, beside the benches). A hung run still fails.
