# Long fine steps
RING_STEP_CORNERS ?= tt ss sc ff
RING_STEP_FINES ?= 0 128 255
RING_STEP_STOP ?= 400e-9
RING_STEP_RECORD ?= benches/records/ring_step_long.json
RING_STEP_FOLDER ?= build/ring_step_long

.PHONY: ring_step_long

# Step one fine LSB at each code of each corner's 500 MHz band and record the remainder, outside CI
ring_step_long: venv
	set -e; for corner in $(RING_STEP_CORNERS); do \
		echo "ring_step_long: $$corner, fine $(RING_STEP_FINES), $(RING_STEP_STOP) s after the step"; \
		cd $(CURDIR)/benches && $(abspath $(PYTHON)) -m support.ring long_step --corner $$corner \
			--fines $(RING_STEP_FINES) --stop $(RING_STEP_STOP) --record $(abspath $(RING_STEP_RECORD)) \
			--folder $(abspath $(RING_STEP_FOLDER)); \
	done
