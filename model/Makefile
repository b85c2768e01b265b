BUILD ?= ../build/model
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -fPIC
SOURCES := channel.cpp link.cpp parameters.cpp receiver.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/libermin_model.a $(BUILD)/ermin_eye $(BUILD)/test_model

$(BUILD)/%.o: %.cpp ermin_model.h channel.h | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libermin_model.a: $(OBJECTS)
	ar rcs $@ $^

$(BUILD)/ermin_eye: ermin_eye.cpp $(BUILD)/libermin_model.a
	$(CXX) $(CXXFLAGS) $< -L$(BUILD) -lermin_model -o $@

$(BUILD)/test_model: tests/test_model.cpp $(BUILD)/libermin_model.a
	$(CXX) $(CXXFLAGS) -I. $< -L$(BUILD) -lermin_model -o $@

$(BUILD):
	mkdir -p $@

test: $(BUILD)/test_model
	$(BUILD)/test_model

clean:
	rm -rf $(BUILD)
