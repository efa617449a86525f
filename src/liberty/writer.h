// Liberty writer
#pragma once

#include <string>

#include "liberty/model.h"

namespace idle {

// The Liberty text of a library; a model that cannot be written correctly fails naming the cell and pin.
std::string libertyText(const LibraryModel& library);

// Writes libertyText to path.
void writeLiberty(const std::string& path, const LibraryModel& library);

}  // namespace idle
