BUILD ?= build
JOBS ?= 2
TOOL = $(BUILD)/cmake/udleaksheet

.PHONY: tool run unit test signoff pending bench clean fault-check

tool:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j$(JOBS)

run: tool
	$(TOOL) run

unit: tool
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j$(JOBS)

signoff:
	signoff run signoff/udleaksheet.toml

pending:
	scripts/check-pending signoff/pending

test: unit run signoff pending

bench: tool
	bench/run $(TOOL)

clean:
	rm -rf $(BUILD)

# the tool built apart and run, for signoff's fault copies
fault-check:
	cmake -S . -B $(BUILD)/fault -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF > /dev/null
	cmake --build $(BUILD)/fault -j$(JOBS) --target udleaksheet > /dev/null
	$(BUILD)/fault/udleaksheet run
