# CI time

`.ci/run` runs `make setup`, then `make test`, which times its steps. The plan's budget is 60
minutes on 2 cores (architecture, section 10); the plan's full estimate (about 50 minutes) is for
every cell, the characterisation and the block, which are not built yet (`plan:doc:ci_full`).

## This landing

Run: `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`),
RUN_PLACEHOLDER.

| step | time |
|---|---|
STEP_PLACEHOLDER
