# HOLIF: sign-off kit for low-IF receiver front ends on IHP SG13G2.
#   make signoff   the main job: sign-off of the downconverter, writes its datasheet
#   make test      the tests (what CI runs)
BLOCK ?= downconverter
FORM  ?= full
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: all signoff test deps check hand clean
all: test

# Tools the project needs beyond the machine's image (Debian packages).
deps:
	@command -v gnuplot >/dev/null 2>&1 || { echo "installing gnuplot-nox"; \
	  (apt-get update -qq && apt-get install -y -qq gnuplot-nox) >build-deps.log 2>&1 || \
	  { cat build-deps.log; echo "holif: could not install gnuplot-nox"; exit 1; }; rm -f build-deps.log; }

check:
	@$(TCLSH) bin/holif check

hand: check
	@$(TCLSH) bin/holif hand --block $(BLOCK)

signoff: deps check
	$(TCLSH) bin/holif signoff --block $(BLOCK) --form $(FORM)

test: deps check
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
