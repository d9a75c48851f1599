a deck that stops on its own check

v1 in 0 1
r1 in 0 1k

.control
op
echo "divided_v = 0.5"
echo "error: no trip point within the bounds"
quit 1
.endc

.end
