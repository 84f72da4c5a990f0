# majclk bring-up code: the shared library the bring-up bench loads with ctypes (benches/bringup.py).
#   make -C sw                 build/sw/libmajclk_bringup.so (the project's build/sw)
#   make -C sw OUT=/some/dir   into another folder
#   make -C sw c99             also compile as plain C99 (gcc), syntax and warnings only
# g++ builds the C source as C++ (-x c++); no -march=native (gcc 12 miscompiles under it on some hosts).
SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
OUT ?= $(abspath $(SRC)/../build/sw)
CXX := g++
CC := gcc
FLAGS := -O2 -fPIC -Wall -Wextra -Werror
LIB := $(OUT)/libmajclk_bringup.so

.PHONY: all c99 clean

all: $(LIB)

$(LIB): $(SRC)/bringup.c $(SRC)/bringup.h $(SRC)/majclk_regs.h
	mkdir -p $(OUT)
	$(CXX) -x c++ -std=c++11 $(FLAGS) -shared -o $@ $(SRC)/bringup.c

c99:
	$(CC) -std=c99 -pedantic $(FLAGS) -fsyntax-only $(SRC)/bringup.c

clean:
	rm -f $(LIB)
