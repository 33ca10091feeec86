BUILD ?= build/cmake
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
PROFILE ?= profiles/hot10y.toml
SNAQ = $(BUILD)/snaq

export OMP_NUM_THREADS = 1
export TMPDIR = /tmp

.PHONY: all unit run pending check bench clean

all: $(BUILD)/Makefile
	cmake --build $(BUILD) -j $(JOBS)

$(BUILD)/Makefile:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release

unit: $(BUILD)/Makefile
	cmake --build $(BUILD) -j $(JOBS) --target snaq_unit
	$(BUILD)/snaq_unit

# Main job: the default profile at the slow corner, fresh and aged
run: all
	$(SNAQ) age --corner slow --profile $(PROFILE) --jobs $(JOBS)
	$(SNAQ) characterise --corner slow --jobs $(JOBS)
	$(SNAQ) characterise --corner slow --profile $(PROFILE) --jobs $(JOBS)
	$(SNAQ) derate --corner slow --profile $(PROFILE)
	$(SNAQ) findings --corner slow --profile $(PROFILE)

# Listed first, so that an accuracy row on the pending list fails before any ngspice run
pending: all
	$(SNAQ) pending

check: pending unit run
	$(SNAQ) check --corner slow --jobs $(JOBS)
	$(SNAQ) check --corner slow --profile $(PROFILE) --jobs $(JOBS)
	$(SNAQ) paths --corner slow
	$(SNAQ) paths --corner slow --profile $(PROFILE)
	signoff run signoff/ci.toml

# Cost of a fresh characterisation at slow, and of one ngspice process per point, into reports/bench.md
bench: all
	$(SNAQ) age --corner slow --jobs $(JOBS)
	$(SNAQ) bench --corner slow --jobs $(JOBS)

clean:
	rm -rf build
