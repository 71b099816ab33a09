ROOT := $(abspath ..)
BIN := $(ROOT)/build/bin
LIB := $(ROOT)/build/lib
OBJ := $(ROOT)/build/obj/channels
RUN ?= $(ROOT)/build/run/channel
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CHANNELS := short long stretch

.PHONY: all ladders test clean

all: $(LIB)/libgopar_channel.a $(BIN)/channel_ladder $(BIN)/channel_test

$(OBJ)/%.o: %.cpp rlgc.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIB)/libgopar_channel.a: $(OBJ)/rlgc.o
	@mkdir -p $(LIB)
	ar rcs $@ $^

$(BIN)/channel_ladder: $(OBJ)/ladder.o $(LIB)/libgopar_channel.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/channel_test: $(OBJ)/test.o $(LIB)/libgopar_channel.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Regenerates the committed ladders
ladders: $(BIN)/channel_ladder
	for name in $(CHANNELS); do $(BIN)/channel_ladder $$name.rlgc $$name.sp || exit 1; done

test: $(BIN)/channel_ladder $(BIN)/channel_test
	$(BIN)/channel_test $(ROOT) $(RUN)

clean:
	rm -rf $(OBJ) $(LIB)/libgopar_channel.a $(BIN)/channel_ladder $(BIN)/channel_test
