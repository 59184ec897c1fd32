pub mod assemble;
pub mod reader;
pub mod writer;
