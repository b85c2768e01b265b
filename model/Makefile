BUILD ?= ../build/model
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -fPIC
SOURCES := channel.cpp link.cpp parameters.cpp receiver.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/libermin_model.a $(BUILD)/libermin_model.so $(BUILD)/ermin_eye $(BUILD)/test_model

$(BUILD)/%.o: %.cpp ermin_model.h channel.h | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libermin_model.a: $(OBJECTS)
	ar rcs $@ $^

# for the IBIS-AMI wrapper
$(BUILD)/libermin_model.so: $(OBJECTS)
	$(CXX) $(CXXFLAGS) -shared -Wl,-soname,libermin_model.so $^ -o $@

# The programs take the static library by path, so none of them needs the shared one at run time.
$(BUILD)/ermin_eye: ermin_eye.cpp $(BUILD)/libermin_model.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_model: tests/test_model.cpp $(BUILD)/libermin_model.a
	$(CXX) $(CXXFLAGS) -I. $^ -o $@

$(BUILD)/test_model_shared: tests/test_model.cpp $(BUILD)/libermin_model.so
	$(CXX) $(CXXFLAGS) -I. $< -L$(BUILD) -lermin_model -Wl,-rpath,'$$ORIGIN' -o $@

$(BUILD):
	mkdir -p $@

test: $(BUILD)/test_model $(BUILD)/test_model_shared
	$(BUILD)/test_model
	$(BUILD)/test_model_shared

clean:
	rm -rf $(BUILD)
