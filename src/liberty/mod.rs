pub mod assemble;
pub mod header;
pub mod kit;
pub mod reader;
pub mod writer;
