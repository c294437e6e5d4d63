# Test input override: at most two fingers per device, too few for s3
set most 2
