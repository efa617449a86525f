# idle-stress flow

# Read the corner, libraries and cells from the project configuration, which holds the one list
CONFIG    := config/cells.toml
CORNER    := $(shell sed -n 's/^corner *= *"\(.*\)".*/\1/p' $(CONFIG))
LIBRARIES := $(shell sed -n 's/^name *= *"\(.*\)".*/\1/p' $(CONFIG))
CELLS     := $(shell sed -n 's/^cells *= *\[\(.*\)\].*/\1/p' $(CONFIG) | tr -d '",')
$(if $(and $(CORNER),$(LIBRARIES),$(CELLS)),,$(error cannot read the corner, libraries and cells from $(CONFIG)))
WORKLOADS := random sleep
LIFETIME  := 10y
JOBS      ?= $(shell nproc)

BUILD     := build

# ALONE=1 runs a step on what earlier steps left in build/, without rerunning them
after      = $(if $(ALONE),tool,$(1))

# Share compiled objects between this tree and the patched copies that the fault entries build. The cache
# lies in the build folder, which signoff copies with the tree, so a copy finds the main build's objects
# whatever HOME it runs with. The launcher is looked up when a recipe runs, after setup has installed it.
export CCACHE_DIR     ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
CMAKE_FLAGS = -DCMAKE_BUILD_TYPE=Release $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)
CMAKE_DIR := $(BUILD)/cmake
TOOL      := $(CMAKE_DIR)/idle-stress
AGED      := $(foreach workload,$(WORKLOADS),$(CORNER)_$(workload)_$(LIFETIME))
CORNERS   := $(CORNER) $(AGED)
comma     := ,
space     := $(subst ,, )
FULL      := $(foreach library,$(LIBRARIES),$(foreach cell,$(CELLS),$(library)__$(cell)))

PACKAGES  := cmake g++ make pkg-config patch ccache libeigen3-dev libgtest-dev libtomlplusplus-dev \
             nlohmann-json3-dev libcli11-dev zlib1g-dev

.PHONY: all flow setup tool netlists devices playback workloads stress shifts aged characterise liberty report install grids check check-one clean

all: flow install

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

# Run every step into build/
flow: report

netlists: tool
	$(TOOL) netlist

# Device tables at the stress condition, one single-threaded ngspice run a type
devices: $(call after,netlists)
	$(TOOL) devices --jobs $(JOBS)

# Play the tables back against direct ngspice runs, as signoff/device_tables.toml does
playback: $(call after,devices)
	$(TOOL) playback --jobs $(JOBS) --report reports/devices/playback.md

workloads: $(call after,devices)
	for cell in $(FULL); do \
	  $(TOOL) workload --netlist $(BUILD)/netlists/$(CORNER)/$$cell.sp --out tests/cases/workloads || exit 1; \
	done

stress: $(call after,workloads)
	for library in $(LIBRARIES); do for workload in $(WORKLOADS); do for cell in $(CELLS); do \
	  $(TOOL) monitor --netlist $(BUILD)/netlists/$(CORNER)/$${library}__$$cell.sp \
	    --vectors tests/cases/workloads/$${library}__$$cell.$$workload.vec \
	    --out $(BUILD)/stress/$$library/$$workload/$${library}__$$cell.digital.json || exit 1; \
	done; done; done

shifts: $(call after,stress)
	for library in $(LIBRARIES); do for workload in $(WORKLOADS); do \
	  $(TOOL) age --stress $(BUILD)/stress/$$library/$$workload/*.digital.json --out reports/shifts/$$library.$$workload.csv || exit 1; \
	done; \
	$(TOOL) summary --library $$library --workloads $(subst $(space),$(comma),$(WORKLOADS)) || exit 1; \
	done

aged: $(call after,shifts)
	for library in $(LIBRARIES); do for workload in $(WORKLOADS); do \
	  $(TOOL) netlist --aged --shifts reports/shifts/$$library.$$workload.csv \
	    --corner $(CORNER)_$${workload}_$(LIFETIME) --golden digital || exit 1; \
	done; done

characterise: $(call after,aged)
	for library in $(LIBRARIES); do for corner in $(CORNERS); do \
	  $(TOOL) characterise --library $$library --corner $$corner --jobs $(JOBS) || exit 1; \
	done; done

liberty: $(call after,characterise)
	for library in $(LIBRARIES); do for corner in $(CORNERS); do \
	  $(TOOL) liberty --library $$library --corner $$corner || exit 1; \
	done; done

# Report how far every aged table moves from the fresh one, per library
report: $(call after,liberty)
	for library in $(LIBRARIES); do \
	  $(TOOL) compare --fresh $(BUILD)/lib/$$library/idle_stress__$(CORNER).lib \
	    $(foreach corner,$(AGED),--aged $(BUILD)/lib/$$library/idle_stress__$(corner).lib) \
	    --names $(subst $(space),$(comma),$(WORKLOADS)) --out reports/ageing/$$library.md || exit 1; \
	done

# Copy the written Liberty into the committed lib/ folder
install:
	for library in $(LIBRARIES); do \
	  mkdir -p lib/$$library && cp $(BUILD)/lib/$$library/*.lib lib/$$library/ || exit 1; \
	done

# Probe the kit grids and write config/grids (committed)
grids: netlists
	for library in $(LIBRARIES); do \
	  $(TOOL) grid --library $$library --jobs $(JOBS) || exit 1; \
	done

# Unit tests
check: tool
	cd $(CMAKE_DIR) && IDLE_STRESS_JOBS=$(JOBS) ctest --output-on-failure -j $(JOBS)

# One unit test in a build folder of its own, as the fault entries run it in a patched copy
check-one:
	rm -rf $(BUILD)/check-one
	cmake -S . -B $(BUILD)/check-one $(CMAKE_FLAGS) > /dev/null
	cmake --build $(BUILD)/check-one -j $(JOBS) --target unit_tests > /dev/null
	$(BUILD)/check-one/unit_tests --gtest_filter='$(TEST)'

clean:
	rm -rf $(BUILD)
