# idle-stress flow

# Read the corner, libraries, cells and CI sample from the project configuration, which holds each list once
CONFIG    := config/cells.toml
text       = $(shell sed -n 's/^$(1) *= *"\(.*\)".*/\1/p' $(CONFIG))
names      = $(shell sed -n 's/^$(1) *= *\[\(.*\)\].*/\1/p' $(CONFIG) | tr -d '",')
CORNER    := $(call text,corner)
LIBRARIES := $(call text,name)
CELLS     := $(call names,cells)
SAMPLE_CELLS    := $(call names,sample_cells)
SAMPLE_ANALOG   := $(call text,sample_analog_library)
SAMPLE_WORKLOAD := $(call text,sample_workload)
$(if $(and $(CORNER),$(LIBRARIES),$(CELLS),$(SAMPLE_CELLS),$(SAMPLE_ANALOG),$(SAMPLE_WORKLOAD)),,\
  $(error cannot read the corner, libraries, cells and sample from $(CONFIG)))
WORKLOADS := random sleep
LIFETIME  := 10y
JOBS      ?= $(shell nproc)

# What a flow run builds and where it writes. The full run takes every library, cell and workload into
# build/ and writes the committed reports, and its netlist step also reads the later cells for the twin
# table; make ci sets these to the CI sample and build/ci.
SELECTION :=
BUILD     := build
REPORTS   := reports
VECTORS   := tests/cases/workloads
ANALOG    := $(LIBRARIES)

# The design that the mapping step maps onto every written library
MAPPING_DESIGN := tests/cases/mapping/adder_comparator.v
MAPPING_TOP    := adder_comparator

# ALONE=1 runs a step on what earlier steps left in the build folder, without rerunning them
after      = $(if $(ALONE),tool,$(1))

# Share compiled objects between this tree and the patched copies that the fault entries build. The cache
# lies in the build folder, which signoff copies with the tree, so a copy finds the main build's objects
# whatever HOME it runs with. The launcher is looked up when a recipe runs, after setup has installed it.
export CCACHE_DIR     ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1

# Keep the locale out of the cache key. ccache hashes LANG, LC_ALL, LC_CTYPE and LC_MESSAGES, and signoff
# builds its copies with LC_CTYPE=C.UTF-8, so a main build made without it would serve no copy.
export CCACHE_SLOPPINESS := locale
CMAKE_FLAGS = -DCMAKE_BUILD_TYPE=Release $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
CMAKE_DIR := build/cmake
TOOL      := $(CMAKE_DIR)/idle-stress

comma     := ,
space     := $(subst ,, )
commas     = $(subst $(space),$(comma),$(strip $(1)))
AGED       = $(foreach workload,$(WORKLOADS),$(CORNER)_$(workload)_$(LIFETIME))

# Every library at the timing corner, and the libraries of the analog path at the aged corners too
PAIRS      = $(foreach library,$(LIBRARIES),$(foreach corner,$(CORNER) $(if $(filter $(library),$(ANALOG)),$(AGED)),\
               $(library):$(corner)))

PACKAGES  := cmake g++ make pkg-config patch ccache libeigen3-dev libgtest-dev libtomlplusplus-dev \
             nlohmann-json3-dev libcli11-dev zlib1g-dev

.PHONY: all flow ci install signoff setup tool netlists devices playback workloads stress shifts aged characterise \
        liberty mapping report grids check check-tables check-one clean

all: flow

# Install the Debian packages that the build uses, where one is missing
setup:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q 'install ok installed' || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing $$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing > /dev/null; \
	fi

# Build the program
tool: setup
	cmake -S . -B $(CMAKE_DIR) $(CMAKE_FLAGS) > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# Run every step into the build folder
flow: report

# Build the CI sample into build/ci
ci:
	$(MAKE) flow BUILD=build/ci REPORTS=build/ci/reports VECTORS=build/ci/workloads CELLS="$(SAMPLE_CELLS)" \
	  SELECTION="--cells $(call commas,$(SAMPLE_CELLS))" ANALOG=$(SAMPLE_ANALOG) WORKLOADS=$(SAMPLE_WORKLOAD) JOBS=$(JOBS)

# Copy the sample's Liberty into the committed lib/ folder, which CI rebuilds and compares
install: ci
	rm -f lib/*/*.lib
	for library in $(LIBRARIES); do \
	  mkdir -p lib/$$library && cp build/ci/lib/$$library/*.lib lib/$$library/ || exit 1; \
	done

netlists: tool
	$(TOOL) netlist $(SELECTION) --out $(BUILD)/netlists --twins $(REPORTS)/twins.md

# Device tables at the stress condition, one single-threaded ngspice run a type
devices: $(call after,netlists)
	$(TOOL) devices --libraries $(call commas,$(ANALOG)) --devices $(BUILD)/netlists/devices.toml \
	  --out $(BUILD)/devices --runs $(BUILD)/runs --jobs $(JOBS)

# Play the tables back against direct ngspice runs, as signoff/device_tables.toml does
playback: $(call after,devices)
	$(TOOL) playback --libraries $(call commas,$(ANALOG)) --devices $(BUILD)/netlists/devices.toml \
	  --folder $(BUILD)/devices --runs $(BUILD)/runs/playback --jobs $(JOBS) --report $(REPORTS)/devices/playback.md

workloads: $(call after,devices)
	for library in $(ANALOG); do for cell in $(CELLS); do \
	  $(TOOL) workload --netlist $(BUILD)/netlists/$(CORNER)/$${library}__$$cell.sp --out $(VECTORS) || exit 1; \
	done; done

stress: $(call after,workloads)
	for library in $(ANALOG); do for workload in $(WORKLOADS); do for cell in $(CELLS); do \
	  $(TOOL) monitor --netlist $(BUILD)/netlists/$(CORNER)/$${library}__$$cell.sp \
	    --vectors $(VECTORS)/$${library}__$$cell.$$workload.vec \
	    --out $(BUILD)/stress/$$library/$$workload/$${library}__$$cell.digital.json || exit 1; \
	done; done; done

shifts: $(call after,stress)
	for library in $(ANALOG); do for workload in $(WORKLOADS); do \
	  $(TOOL) age --stress $(BUILD)/stress/$$library/$$workload/*.digital.json \
	    --out $(REPORTS)/shifts/$$library.$$workload.csv || exit 1; \
	done; \
	$(TOOL) summary --library $$library --workloads $(call commas,$(WORKLOADS)) --folder $(REPORTS)/shifts || exit 1; \
	done

aged: $(call after,shifts)
	for library in $(ANALOG); do for workload in $(WORKLOADS); do \
	  $(TOOL) netlist --aged --shifts $(REPORTS)/shifts/$$library.$$workload.csv \
	    --corner $(CORNER)_$${workload}_$(LIFETIME) --golden digital --out $(BUILD)/netlists || exit 1; \
	done; done

characterise: $(call after,aged)
	for pair in $(PAIRS); do library=$${pair%%:*}; corner=$${pair#*:}; \
	  $(TOOL) characterise --library $$library --corner $$corner --cells $(call commas,$(CELLS)) \
	    --netlists $(BUILD)/netlists/$$corner --out $(BUILD)/arcs/$$corner --runs $(BUILD)/runs --jobs $(JOBS) || exit 1; \
	done

liberty: $(call after,characterise)
	for pair in $(PAIRS); do library=$${pair%%:*}; corner=$${pair#*:}; \
	  $(TOOL) liberty --library $$library --corner $$corner --cells $(call commas,$(CELLS)) \
	    --arcs $(BUILD)/arcs/$$corner --out $(BUILD)/lib/$$library/idle_stress__$$corner.lib || exit 1; \
	done

# Map the design onto every written library with Yosys and time it with OpenSTA. A tool that fails or
# prints a warning or error, a netlist without a cell of the library or a report without a path stops the step.
mapping: $(call after,liberty)
	for pair in $(PAIRS); do library=$${pair%%:*}; corner=$${pair#*:}; \
	  synth/map_library.sh $(MAPPING_DESIGN) $(MAPPING_TOP) $(BUILD)/lib/$$library/idle_stress__$$corner.lib \
	    $(BUILD)/mapping/$$library/$$corner || exit 1; \
	done
	synth/mapping_report.sh $(REPORTS)/mapping.md $(foreach pair,$(PAIRS),$(BUILD)/mapping/$(subst :,/,$(pair)))

# Report how far every aged table moves from the fresh one, per library
report: $(call after,mapping)
	for library in $(ANALOG); do \
	  $(TOOL) compare --fresh $(BUILD)/lib/$$library/idle_stress__$(CORNER).lib \
	    $(foreach corner,$(AGED),--aged $(BUILD)/lib/$$library/idle_stress__$(corner).lib) \
	    --names $(call commas,$(WORKLOADS)) --out $(REPORTS)/ageing/$$library.md || exit 1; \
	done

# Sign off every full configuration and summarise the verdicts in reports/signoff.md
signoff: tool
	@status=0; configs=""; \
	for file in signoff/*.toml; do \
	  config=$$(basename $$file .toml); case $$config in ci_*) continue ;; esac; \
	  echo "signoff run $$file"; rm -f build/signoff/$$config/report.json; \
	  signoff run $$file > build/signoff-$$config.txt 2>&1 || status=1; \
	  tail -n 1 build/signoff-$$config.txt; configs="$$configs --report build/signoff/$$config/report.json"; \
	done; \
	$(TOOL) signoff-summary $$configs --command "make signoff" --commit "$$(git describe --always --dirty)" \
	  --out reports/signoff.md && exit $$status

# Probe the kit grids and write config/grids (committed)
grids: netlists
	for library in $(LIBRARIES); do \
	  $(TOOL) grid --library $$library --jobs $(JOBS) || exit 1; \
	done

# Unit tests; the tests of built device tables wait for check-tables
check: tool
	cd $(CMAKE_DIR) && IDLE_STRESS_JOBS=$(JOBS) ctest --output-on-failure -j $(JOBS) -E '^StoredTables\.'

# Tests of the device tables and netlists that the flow has built into $(BUILD)
check-tables: tool
	IDLE_STRESS_JOBS=$(JOBS) IDLE_STRESS_DEVICES=$(BUILD)/devices IDLE_STRESS_NETLISTS=$(BUILD)/netlists \
	  $(CMAKE_DIR)/unit_tests --gtest_filter='StoredTables.*'

# One unit test in a build folder of its own, as the fault entries run it in a patched copy, with the
# compiler cache's hits of that build
check-one:
	rm -rf build/check-one
	@if command -v ccache > /dev/null; then ccache --zero-stats > /dev/null; fi
	cmake -S . -B build/check-one $(CMAKE_FLAGS) > /dev/null
	cmake --build build/check-one -j $(JOBS) --target unit_tests > /dev/null
	@if command -v ccache > /dev/null; then ccache --print-stats | awk -F '\t' \
	  '$$1 ~ /^(direct|preprocessed)_cache_hit$$/ { hits += $$2 } $$1 == "cache_miss" { misses = $$2 } \
	   END { printf "check-one: compiler cache %d hits and %d misses\n", hits, misses }'; fi
	build/check-one/unit_tests --gtest_filter='$(TEST)'

clean:
	rm -rf build
